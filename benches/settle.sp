Kalora settle bench: full-scale and mid-scale steps both ways

.param trim_code=32
.include dac_fixture.inc
vdda vdda 0 {vdd}
.include settle_codes.inc

.control
save v(vout)
tran 20n 12.1u
wrdata settle_vout.txt v(vout)
.endc
.end
