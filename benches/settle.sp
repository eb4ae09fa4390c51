Kalora settle bench: quarter-, mid- and full-scale steps, with the tap node

.param trim_code=32
.include dac_fixture.inc
vdda vdda 0 {vdd}
.include settle_codes.inc

.control
save v(vout) v(xdac.tap_out)
* 10 ns steps, as in the model's block steps, so that a tap decay of a few tens of ns that
* follows a second hump still holds enough samples for its fit
tran 10n 16.1u
wrdata settle_vout.txt v(vout)
wrdata settle_tap.txt v(xdac.tap_out)
.endc
.end
