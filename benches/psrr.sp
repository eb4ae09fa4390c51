Kalora psrr bench: VDDA rejection at DC and 100 kHz, mid-code held static

.param trim_code=32
.param supply_step={vdd > 3.45 ? -0.3 : 0.3}
.include dac_fixture.inc
.include midscale_codes.inc

* VDDA steps by 0.3 V towards the middle of its range at 3 us, then carries
* 100 mV of 100 kHz from 7 us
vdda vdda vdda_ripple pwl(0 {vdd} 3u {vdd} 3.5u {vdd + supply_step})
vripple vdda_ripple 0 sin(0 0.1 100k 7u)

.control
.include static_save.inc
tran 50n 18u

* code and output checked before the supply moves
let check_time = 2.99u
let selected_row = 16
let selected_column = 0
let vout_ideal = 0.762
let vout_tolerance = 2m
.include static_check.inc
let trim_code = 32
.include static_trim_check.inc

* DC levels before and after the supply step, as means over 0.2 us of the evenly
* spaced waveform. meas keeps only 7 digits, which rounds a VOUT move of 20 nV to
* nothing, so the means are taken with let in full precision.
linearize v(vout) v(vdda)
let before = (time gt 2.8u) * (time lt 3u)
let after = (time gt 6.8u) * (time lt 7u)
let vout_before = mean(v(vout) * before) / mean(before)
let vdda_before = mean(v(vdda) * before) / mean(before)
let vout_after = mean(v(vout) * after) / mean(after)
let vdda_after = mean(v(vdda) * after) / mean(after)
let vout_move_nv = (vout_after - vout_before) * 1e9
let dc_gain = abs((vout_after - vout_before) / (vdda_after - vdda_before))
let dc_db = -20 * log10(dc_gain)
echo "vout_move_nv = $&vout_move_nv"
echo "dc_db = $&dc_db"

* 100 kHz amplitudes over one whole period from 1 us after the ripple starts, by
* correlation. The window's ends lie between grid points, so that it holds one period
* exactly, and each level's mean over the window is taken off first: one sample too many
* leaks the DC level into the 1 mV ripple of VOUT.
let w = 2 * pi * 100k
let phase_sin = sin(w * (time - 7u))
let phase_cos = cos(w * (time - 7u))
let window = (time gt 7.995u) * (time lt 17.995u)
let count = mean(window) * length(window)
let vout_ac = v(vout) - mean(v(vout) * window) * length(window) / count
let vdda_ac = v(vdda) - mean(v(vdda) * window) * length(window) / count
let vout_sin = 2 * mean(vout_ac * phase_sin * window) * length(window) / count
let vout_cos = 2 * mean(vout_ac * phase_cos * window) * length(window) / count
let vdda_sin = 2 * mean(vdda_ac * phase_sin * window) * length(window) / count
let vdda_cos = 2 * mean(vdda_ac * phase_cos * window) * length(window) / count
let vout_amplitude = sqrt(vout_sin^2 + vout_cos^2)
let vdda_amplitude = sqrt(vdda_sin^2 + vdda_cos^2)
let at_100k_db = 20 * log10(vdda_amplitude / vout_amplitude)
echo "ripple_v = $&vdda_amplitude"
echo "at_100k_db = $&at_100k_db"
.endc
.end
