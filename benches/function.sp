Kalora function bench: codes clocked through the whole circuit

.param trim_code=32
.include dac_fixture.inc
vdda vdda 0 {vdd}
.include function_codes.inc

.control
save v(vout)

* Only the settled level of each code is read, so the time step may be coarse (100 ns).
* trtol stays at 7, because trtol 30 stopped the run at slow_cold with "timestep too small".
* Charge and current tolerances of 1e-13 C and 100 pA: at ngspice's 1e-14 C and 1 pA
* the run at fast_hot sat at 0.5 to 1.9 ps steps at the column shifters' edge at 6.1 us
* and did not finish in 30 minutes; with these it ran in 4.5 minutes, and the three
* other corners gave the same code error to 0.0001 LSB in half their former time.
option trtol=7 abstol=1e-10 chgtol=1e-13
tran 100n 25.6u

* output at the end of each code's window
compose codes values 0 1 31 32 33 63 64 255 256 511 512 513 767 768 991 992 1023
let count = length(codes)
let vsample = vector(count)
let k = 0
while k < count
  let t = 100n + (k + 1) * 1.5u - 20n
  meas tran vnow find v(vout) at=$&t
  let vsample[k] = vnow
  let k = k + 1
end

* error against the line through the mid-code output, 1 mV a code
let vmid = vsample[10]
let error = (vsample - vmid) / 1m - (codes - 512)
let k = 0
while k < count
  let code_now = codes[k]
  let vout_now = vsample[k]
  let error_now = error[k]
  echo "code $&code_now: vout $&vout_now V, error $&error_now LSB"
  let k = k + 1
end
let worst = vecmax(abs(error))
echo "vmid_v = $&vmid"
echo "code_error_lsb = $&worst"
.endc
.end
