Kalora settle bench: quarter-, mid- and full-scale steps, with the tap node

.param trim_code=32
.include dac_fixture.inc
vdda vdda 0 {vdd}
.include settle_codes.inc

.control
save v(vout) v(xdac.tap_out) v(xdac.trim_sel) v(xdac.trim_mid)
* 10 ns steps, as in the model's block steps, so that a tap decay of a few tens of ns that
* follows a second hump still holds enough samples for its fit
tran 10n 16.1u
wrdata settle_vout.txt v(vout)
wrdata settle_tap.txt v(xdac.tap_out)
wrdata settle_trim.txt v(xdac.trim_sel) v(xdac.trim_mid)

* TRIM_SEL against TRIM_MID in the full-scale steps (1023 to 0 at 10.1 us, 0 to 1023 at
* 12.1 us): the largest move from the level before the edge, the time from that peak to
* its last crossing of 1/e of it, and what is left 1.99 us after the edge
let trim_diff = (v(xdac.trim_sel) - v(xdac.trim_mid)) * 1e6
foreach edge_us 10.1 12.1
  if $edge_us < 11
    set step = fall
  else
    set step = rise
  end
  let edge = $edge_us * 1e-6
  let before = edge - 5n
  let window_end = edge + 1.99u
  meas tran trim_base_$step find trim_diff at=$&before
  let trim_swing = abs(trim_diff - trim_base_$step)
  meas tran trim_kick_{$step}_uv max trim_swing from=$&edge to=$&window_end
  meas tran trim_peak_$step max_at trim_swing from=$&edge to=$&window_end
  let trim_level = trim_kick_{$step}_uv / exp(1)
  meas tran trim_decay_$step when trim_swing=$&trim_level cross=last from=$&edge to=$&window_end
  let decay_ns = (trim_decay_$step - trim_peak_$step) * 1e9
  echo "trim_decay_{$step}_ns = $&decay_ns"
  meas tran trim_left_{$step}_uv find trim_swing at=$&window_end
end
.endc
.end
