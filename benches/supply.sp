Kalora supply bench: analog and reference currents at mid-code with load

.param trim_code=32
.include dac_fixture.inc
vdda vdda 0 {vdd}
.include midscale_codes.inc

.control
.include static_save.inc
save i(vdda) i(vrefh)
tran 20n 4u

* mid-code, row 16 and physical column 0
let check_time = 3.99u
let selected_row = 16
let selected_column = 0
let vout_ideal = 0.762
let vout_tolerance = 2m
.include static_check.inc
let trim_code = 32
.include static_trim_check.inc

meas tran idd avg i(vdda) from=3.5u to=4u
meas tran iref avg i(vrefh) from=3.5u to=4u
let idd_ua = -idd * 1e6
let iref_ua = -iref * 1e6
echo "idd_ua = $&idd_ua"
echo "iref_ua = $&iref_ua"
.endc
.end
