Kalora offset trim, all 64 codes at mid-code 512

vdda vdda 0 {vdd}
vlogic logic_supply 0 {vddd}
ibias vdda ibias 5u
xbias ibias vbp vcp vbn vcn vdda 0 kalora_bias

* references through their source impedance
vrefh refh_src 0 1.274
vrefl refl_src 0 0.25
xr_refh refh_src vrefh 0 rppd w=4u l=1u
xr_refl refl_src vrefl 0 rppd w=4u l=1u

* row and column lines for code 512, row 16 and column 0
vline_on line_on 0 {vdd}
vline_off line_off 0 0
r_row0 line_off row0 100
r_row1 line_off row1 100
r_row2 line_off row2 100
r_row3 line_off row3 100
r_row4 line_off row4 100
r_row5 line_off row5 100
r_row6 line_off row6 100
r_row7 line_off row7 100
r_row8 line_off row8 100
r_row9 line_off row9 100
r_row10 line_off row10 100
r_row11 line_off row11 100
r_row12 line_off row12 100
r_row13 line_off row13 100
r_row14 line_off row14 100
r_row15 line_off row15 100
r_row16 line_on row16 100
r_row17 line_off row17 100
r_row18 line_off row18 100
r_row19 line_off row19 100
r_row20 line_off row20 100
r_row21 line_off row21 100
r_row22 line_off row22 100
r_row23 line_off row23 100
r_row24 line_off row24 100
r_row25 line_off row25 100
r_row26 line_off row26 100
r_row27 line_off row27 100
r_row28 line_off row28 100
r_row29 line_off row29 100
r_row30 line_off row30 100
r_row31 line_off row31 100
r_col0 line_on col0 100
r_col1 line_off col1 100
r_col2 line_off col2 100
r_col3 line_off col3 100
r_col4 line_off col4 100
r_col5 line_off col5 100
r_col6 line_off col6 100
r_col7 line_off col7 100
r_col8 line_off col8 100
r_col9 line_off col9 100
r_col10 line_off col10 100
r_col11 line_off col11 100
r_col12 line_off col12 100
r_col13 line_off col13 100
r_col14 line_off col14 100
r_col15 line_off col15 100
r_col16 line_off col16 100
r_col17 line_off col17 100
r_col18 line_off col18 100
r_col19 line_off col19 100
r_col20 line_off col20 100
r_col21 line_off col21 100
r_col22 line_off col22 100
r_col23 line_off col23 100
r_col24 line_off col24 100
r_col25 line_off col25 100
r_col26 line_off col26 100
r_col27 line_off col27 100
r_col28 line_off col28 100
r_col29 line_off col29 100
r_col30 line_off col30 100
r_col31 line_off col31 100

xarray vrefh vrefl row0 row1 row2 row3 row4 row5 row6 row7 row8 row9 row10 row11 row12 row13 row14 row15 row16 row17 row18 row19 row20 row21 row22 row23 row24 row25 row26 row27 row28 row29 row30 row31
+ col0 col1 col2 col3 col4 col5 col6 col7 col8 col9 col10 col11 col12 col13 col14 col15 col16 col17 col18 col19 col20 col21 col22 col23 col24 col25 col26 col27 col28 col29 col30 col31
+ tap_out trim_lo trim_hi 0 kalora_array

* trim pins from a swept index, so that one DC sweep walks all 64 codes from one
* solution to the next instead of 64 operating points from scratch. Index n carries the
* trim code n XOR n/2 (Gray order), so that one pin changes from each index to the next,
* and on the sweep's half-index points that pin stands part of the way to its new level
* (the stone). Integer indices are exact: the ramp is 0 or 1 there, so the stone plays
* no part in any figure. Each fall-back to gmin stepping costs about 5 s. Newton falls
* back where the stone lies just beyond a shifter's flip, which the shifters' mismatch
* moves around half of VDDD: at 1.2 V, with the stone half-way, the ten samples fell
* back at 86 points, with it 0.4 of the way at 14, and sample 3 with the shifters'
* mismatch switched off at none. At 1.08 V and 1.32 V the stone 0.4 of the way fell back
* at 32 and 31 points (slow_cold, fast_hot) and half-way at 0 and 6, so the stone is 0.4
* of the way at 1.2 V only (runs in the design notes).
.param stone = {abs(vddd - 1.2) < 0.005 ? 0.4 : 0.5}
vcode code 0 0
.func gray_bit(n, weight) = floor((n + weight) / (2 * weight)) - 2 * floor((n + weight) / (4 * weight))
.func ramp(t) = t < 0.5 ? 2 * stone * t : stone + (t - 0.5) * 2 * (1 - stone)
.func pin(x, weight) = (1 - ramp(x - floor(x))) * gray_bit(floor(x), weight) + ramp(x - floor(x)) * gray_bit(floor(x) + 1, weight)
btrim0 trim0_src 0 v = {vddd} * pin(v(code), 1)
btrim1 trim1_src 0 v = {vddd} * pin(v(code), 2)
btrim2 trim2_src 0 v = {vddd} * pin(v(code), 4)
btrim3 trim3_src 0 v = {vddd} * pin(v(code), 8)
btrim4 trim4_src 0 v = {vddd} * pin(v(code), 16)
btrim5 trim5_src 0 v = {vddd} * pin(v(code), 32)
r_trim0 trim0_src trim0 500
r_trim1 trim1_src trim1 500
r_trim2 trim2_src trim2 500
r_trim3 trim3_src trim3 500
r_trim4 trim4_src trim4 500
r_trim5 trim5_src trim5 500

xbuf logic_supply vdda 0 tap_out out out trim_lo trim_hi trim0 trim1 trim2 trim3 trim4 trim5 vbp
+ vcp vbn vcn kalora_buffer
rl out 0 20k
cl out 0 50p

.control
set num_threads=1
op
let supply_now = v(vdda)

* line check: exactly row 16 and column 0 high
let wrong_lines = 0
let k = 0
while k < 32
  set idx = "$&k"
  let row_level = v(row$idx)
  let column_level = v(col$idx)
  if k = 16
    if row_level < 0.9*supply_now
      let wrong_lines = wrong_lines + 1
    end
  else
    if row_level > 0.1
      let wrong_lines = wrong_lines + 1
    end
  end
  if k = 0
    if column_level < 0.9*supply_now
      let wrong_lines = wrong_lines + 1
    end
  else
    if column_level > 0.1
      let wrong_lines = wrong_lines + 1
    end
  end
  let k = k + 1
end
set lines_wrong = "$&wrong_lines"

* output at every trim code, in mV from the ideal 0.762 V: every second sweep point,
* put back in code order by the code that the six pin sources apply there, each of which
* must sit at 0 or VDDD
* only the vectors that the loops below read: with every node saved, the loops took
* 24 s of a 95 s run at typical, with these under 1 s
save v(out) v(logic_supply) v(trim0_src) v(trim1_src) v(trim2_src) v(trim3_src) v(trim4_src) v(trim5_src)
dc vcode 0 63 0.5
let out_all = (v(out) - 0.762) * 1000
let pin_code = 0 * out_all
let off_rail = 0 * out_all
let bit = 0
while bit < 6
  set bit_name = "$&bit"
  let level = v(trim{$bit_name}_src) / v(logic_supply)
  let pin_code = pin_code + 2^bit * level
  let off_rail = off_rail + 0.5 - abs(level - 0.5)
  let bit = bit + 1
end
let out_mv = vector(64)
let filled = vector(64) * 0
let code_misses = 0
let k = 0
while k < 64
  let code_now = floor(pin_code[2 * k] + 0.5)
  let out_mv[code_now] = out_all[2 * k]
  let filled[code_now] = filled[code_now] + 1
  if off_rail[2 * k] > 1e-6
    let code_misses = code_misses + 1
  end
  let k = k + 1
end
let code_misses = code_misses + mean(abs(filled - 1)) * 64
wrdata trim_walk.txt out_all pin_code
set codes_missed = "$&code_misses"

let steps = vector(63)
let k = 0
while k < 63
  let steps[k] = out_mv[k+1] - out_mv[k]
  let k = k + 1
end
let middle = (out_mv[31] + out_mv[32])/2
let span_down_mv = middle - out_mv[0]
let span_up_mv = out_mv[63] - middle
let step_max_mv = vecmax(abs(steps))
let step_min_mv = vecmin(steps)
let nearest_mv = vecmin(abs(out_mv))

if $lines_wrong + $codes_missed > 0
  echo "ERROR: $lines_wrong row or column lines not as set, $codes_missed trim pins off their rail or codes not walked once, no figures"
else
  if nearest_mv > 2
    echo "ERROR: no trim code within 2 mV of 0.762 V (nearest $&nearest_mv mV), no figures"
  else
    echo "nearest_code_mv = $&nearest_mv"
    echo "span_down_mv = $&span_down_mv"
    echo "span_up_mv = $&span_up_mv"
    echo "step_max_mv = $&step_max_mv"
    echo "step_min_mv = $&step_min_mv"
    let k = 0
    while k < 63
      let step_now = steps[k]
      let step_number = k + 1
      set number = "$&step_number"
      if step_number < 10
        echo step_0{$number}_mv = $&step_now
      else
        echo step_{$number}_mv = $&step_now
      end
      let k = k + 1
    end
  end
end
.endc
.end
