Kalora offset trim, all 64 codes at mid-code 512

vdda vdda 0 {vdd}
vlogic logic_supply 0 {vddd}
ibias vdda ibias 5u

* blocks in the order of kalora_dac, so that a seed draws the sample of the whole circuit
xbias ibias vbp vcp vbn vcn vdda 0 kalora_bias
xbuf vdda 0 tap_out out out trim_sel trim_mid vbp vcp vbn vcn kalora_buffer
xtrim trim0 trim1 trim2 trim3 trim4 trim5 trim_lo trim_hi trim_sel trim_mid vbp vcp vdda 0 kalora_trim_dac
xarray vrefh vrefl row0 row1 row2 row3 row4 row5 row6 row7 row8 row9 row10 row11 row12 row13 row14 row15 row16
+ row17 row18 row19 row20 row21 row22 row23 row24 row25 row26 row27 row28 row29 row30 row31
+ col0 col1 col2 col3 col4 col5 col6 col7 col8 col9 col10 col11 col12 col13 col14 col15 col16
+ col17 col18 col19 col20 col21 col22 col23 col24 col25 col26 col27 col28 col29 col30 col31
+ tap_out trim_lo trim_hi 0 kalora_array

* references through their source impedance
vrefh refh_src 0 1.274
vrefl refl_src 0 0.25
xr_refh refh_src vrefh 0 rppd w=4u l=1u
xr_refl refl_src vrefl 0 rppd w=4u l=1u

.include line_drivers.inc

* trim pins from the swept index
* Index n carries code n XOR n/2 (Gray order), so one pin and one tree level switch
* from each index to the next. The sweep stops at whole indices only.
vcode code 0 0
.func gray_bit(n, weight) = floor((n + weight) / (2 * weight)) - 2 * floor((n + weight) / (4 * weight))
btrim0 trim0_src 0 v = {vddd} * gray_bit(floor(v(code) + 0.5), 1)
btrim1 trim1_src 0 v = {vddd} * gray_bit(floor(v(code) + 0.5), 2)
btrim2 trim2_src 0 v = {vddd} * gray_bit(floor(v(code) + 0.5), 4)
btrim3 trim3_src 0 v = {vddd} * gray_bit(floor(v(code) + 0.5), 8)
btrim4 trim4_src 0 v = {vddd} * gray_bit(floor(v(code) + 0.5), 16)
btrim5 trim5_src 0 v = {vddd} * gray_bit(floor(v(code) + 0.5), 32)
r_trim0 trim0_src trim0 500
r_trim1 trim1_src trim1 500
r_trim2 trim2_src trim2 500
r_trim3 trim3_src trim3 500
r_trim4 trim4_src trim4 500
r_trim5 trim5_src trim5 500

rl out 0 20k
cl out 0 50p

.control
set num_threads=1
* Newton from the zero state never converges on the array, so a fresh solution goes
* straight to gmin stepping, in steps of at most 4 as in the block decks: with steps of
* 20 the fresh point at code 32 failed every gmin stepping at typical. A walk step that
* switches a high tree level took up to about 60 Newton iterations at slow_cold with the
* array attached (bit 3 falling, 56 to 62), and falling high bits took 160 to more than
* 200 at slow_cold and in some mismatch samples, so a DC point may take 500 in place
* of 50.
option noopiter gminfactor=4 itl2=500

* Fall-backs, counted by the post script from the log. Every analysis starts from the
* zero state, so each fresh operating point below may take gmin stepping. Source
* stepping or a transient operating point there is a fall-back. The walk's first point
* repeats the fresh one at index 0, and every gmin stepping, source stepping or
* transient operating point after it is a fall-back, because then Newton did not reach
* a code from the one before.
setplot const
let lines_wrong = vector(1)
let fresh_mv = vector(4)
let fresh_index = vector(4)
let fresh_index[0] = 0
let fresh_index[1] = 21
let fresh_index[2] = 63
let fresh_index[3] = 42

* fresh operating points at codes 0, 31, 32 and 63 (indices 0, 21, 63 and 42)
* Each is a DC analysis of one point, so the one at index 0 takes exactly the path of
* the walk's first point. The lines are read there.
save v(out) v(vdda)
let k = 0
while k < 32
  set line = "$&k"
  save v(row$line) v(col$line)
  let k = k + 1
end
echo "fallback section: fresh code0"
dc vcode 0 0 1
echo "fallback section: end"

* line check: exactly row 16 and column 0 high
let line_high = 0.9 * v(vdda)
let wrong_lines = 0
let k = 0
while k < 32
  set line = "$&k"
  let row_high = v(row$line) gt line_high
  let row_low = v(row$line) lt 0.1
  let column_high = v(col$line) gt line_high
  let column_low = v(col$line) lt 0.1
  if k = 16
    let wrong_lines = wrong_lines + 1 - row_high
  else
    let wrong_lines = wrong_lines + 1 - row_low
  end
  if k = 0
    let wrong_lines = wrong_lines + 1 - column_high
  else
    let wrong_lines = wrong_lines + 1 - column_low
  end
  let k = k + 1
end
let lines_wrong[0] = wrong_lines
let fresh_mv[0] = (v(out) - 0.762) * 1000

delete all
save v(out)
echo "fallback section: fresh code31"
dc vcode 21 21 1
echo "fallback section: end"
let fresh_mv[1] = (v(out) - 0.762) * 1000
echo "fallback section: fresh code32"
dc vcode 63 63 1
echo "fallback section: end"
let fresh_mv[2] = (v(out) - 0.762) * 1000
echo "fallback section: fresh code63"
dc vcode 42 42 1
echo "fallback section: end"
let fresh_mv[3] = (v(out) - 0.762) * 1000

* the walk, saving only what the checks below read
delete all
save v(out) v(vdda)
let bit = 0
while bit < 6
  set bit_name = "$&bit"
  save v(xtrim.s$bit_name) v(xtrim.s{$bit_name}n)
  let bit = bit + 1
end
echo "fallback section: walk gray after code0"
dc vcode 0 63 1
echo "fallback section: end"

* code at each point from the tree's gate levels, each within 0.1 V of its rail
let out_all = (v(out) - 0.762) * 1000
let supply_now = v(vdda)
let tree_code = 0 * out_all
let off_rail = 0 * out_all
let bit = 0
while bit < 6
  set bit_name = "$&bit"
  let level = v(xtrim.s$bit_name)
  let complement = v(xtrim.s{$bit_name}n)
  let high = level gt supply_now / 2
  let tree_code = tree_code + 2^bit * high
  let off_rail = off_rail + (abs(level - high * supply_now) gt 0.1)
  let off_rail = off_rail + (abs(complement - (1 - high) * supply_now) gt 0.1)
  let bit = bit + 1
end

* code order: the code at index n must be n XOR n/2, and every code is walked once
let out_mv = vector(64)
let walked = vector(64) * 0
let order_misses = 0
let k = 0
while k < 64
  let gray = 0
  let bit = 0
  while bit < 6
    let weight = 2^bit
    let gray = gray + weight * (floor((k + weight) / (2 * weight)) - 2 * floor((k + weight) / (4 * weight)))
    let bit = bit + 1
  end
  let code_now = tree_code[k]
  if code_now <> gray
    let order_misses = order_misses + 1
  end
  let out_mv[code_now] = out_all[k]
  let walked[code_now] = walked[code_now] + 1
  let k = k + 1
end
let order_misses = order_misses + vecmax(abs(walked - 1)) * 64
let bits_off_rail = vecmax(off_rail)

* fresh operating points against the walk at the same indices
let fresh_difference = vector(4)
let k = 0
while k < 4
  let index_now = fresh_index[k]
  let fresh_difference[k] = abs(out_all[index_now] - fresh_mv[k])
  let k = k + 1
end
let fresh_difference_mv = vecmax(fresh_difference)

let steps = vector(63)
let k = 0
while k < 63
  let steps[k] = out_mv[k + 1] - out_mv[k]
  let k = k + 1
end
let middle = (out_mv[31] + out_mv[32]) / 2
let span_down_mv = middle - out_mv[0]
let span_up_mv = out_mv[63] - middle
let step_max_mv = vecmax(abs(steps))
let step_min_mv = vecmin(steps)
let nearest_code_mv = vecmin(abs(out_mv))
wrdata trim_walk.txt out_all tree_code

let misses = lines_wrong + bits_off_rail + order_misses
if misses > 0
  echo "ERROR: $&lines_wrong lines not as set, $&bits_off_rail tree gates off their rail, $&order_misses codes out of order or not walked once, no figures"
  quit 1
end
if fresh_difference_mv > 0.01
  echo "ERROR: a fresh operating point is $&fresh_difference_mv mV from the walk, no figures"
  quit 1
end
if nearest_code_mv > 2
  echo "ERROR: no trim code within 2 mV of 0.762 V (nearest $&nearest_code_mv mV), no figures"
  quit 1
end

echo "nearest_code_mv = $&nearest_code_mv"
echo "span_down_mv = $&span_down_mv"
echo "span_up_mv = $&span_up_mv"
echo "step_max_mv = $&step_max_mv"
echo "step_min_mv = $&step_min_mv"
echo "fresh_difference_mv = $&fresh_difference_mv"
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
.endc
.end
