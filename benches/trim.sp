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

* trim pins walk the 64 codes in Gray order, one pin a step
* Each point of the sweep starts from the last solution. The pins step from rail to
* rail, because a point between the rails can leave a shifter half flipped, and then
* the fresh operating point that ngspice falls back to fails. At a rail level that
* fallback converges, but costs about 12 s.
vwalk walk 0 0
btrim0 trim0_src 0 v = {vddd} * pwl(v(walk), 0,0, 1,1, 2,1, 3,0, 4,0, 5,1, 6,1, 7,0, 8,0,
+ 9,1, 10,1, 11,0, 12,0, 13,1, 14,1, 15,0, 16,0, 17,1, 18,1, 19,0, 20,0, 21,1, 22,1, 23,0,
+ 24,0, 25,1, 26,1, 27,0, 28,0, 29,1, 30,1, 31,0, 32,0, 33,1, 34,1, 35,0, 36,0, 37,1, 38,1,
+ 39,0, 40,0, 41,1, 42,1, 43,0, 44,0, 45,1, 46,1, 47,0, 48,0, 49,1, 50,1, 51,0, 52,0, 53,1,
+ 54,1, 55,0, 56,0, 57,1, 58,1, 59,0, 60,0, 61,1, 62,1, 63,0)
btrim1 trim1_src 0 v = {vddd} * pwl(v(walk), 0,0, 1,0, 2,1, 5,1, 6,0, 9,0, 10,1, 13,1, 14,0,
+ 17,0, 18,1, 21,1, 22,0, 25,0, 26,1, 29,1, 30,0, 33,0, 34,1, 37,1, 38,0, 41,0, 42,1, 45,1,
+ 46,0, 49,0, 50,1, 53,1, 54,0, 57,0, 58,1, 61,1, 62,0, 63,0)
btrim2 trim2_src 0 v = {vddd} * pwl(v(walk), 0,0, 3,0, 4,1, 11,1, 12,0, 19,0, 20,1, 27,1,
+ 28,0, 35,0, 36,1, 43,1, 44,0, 51,0, 52,1, 59,1, 60,0, 63,0)
btrim3 trim3_src 0 v = {vddd} * pwl(v(walk), 0,0, 7,0, 8,1, 23,1, 24,0, 39,0, 40,1, 55,1,
+ 56,0, 63,0)
btrim4 trim4_src 0 v = {vddd} * pwl(v(walk), 0,0, 15,0, 16,1, 47,1, 48,0, 63,0)
btrim5 trim5_src 0 v = {vddd} * pwl(v(walk), 0,0, 31,0, 32,1, 63,1)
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

.save v(vdda) v(out) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(row0) v(row1)
+ v(row2) v(row3) v(row4) v(row5) v(row6) v(row7) v(row8) v(row9) v(row10) v(row11) v(row12)
+ v(row13) v(row14) v(row15) v(row16) v(row17) v(row18) v(row19) v(row20) v(row21) v(row22)
+ v(row23) v(row24) v(row25) v(row26) v(row27) v(row28) v(row29) v(row30) v(row31) v(col0)
+ v(col1) v(col2) v(col3) v(col4) v(col5) v(col6) v(col7) v(col8) v(col9) v(col10) v(col11)
+ v(col12) v(col13) v(col14) v(col15) v(col16) v(col17) v(col18) v(col19) v(col20) v(col21)
+ v(col22) v(col23) v(col24) v(col25) v(col26) v(col27) v(col28) v(col29) v(col30) v(col31)
+ v(xbuf.xtrim.line1) v(xbuf.xtrim.line2) v(xbuf.xtrim.line3) v(xbuf.xtrim.line4)
+ v(xbuf.xtrim.line5) v(xbuf.xtrim.line6) v(xbuf.xtrim.line7) v(xbuf.xtrim.line8)
+ v(xbuf.xtrim.line9) v(xbuf.xtrim.line10) v(xbuf.xtrim.line11) v(xbuf.xtrim.line12)
+ v(xbuf.xtrim.line13) v(xbuf.xtrim.line14) v(xbuf.xtrim.line15) v(xbuf.xtrim.line16)
+ v(xbuf.xtrim.line17) v(xbuf.xtrim.line18) v(xbuf.xtrim.line19) v(xbuf.xtrim.line20)
+ v(xbuf.xtrim.line21) v(xbuf.xtrim.line22) v(xbuf.xtrim.line23) v(xbuf.xtrim.line24)
+ v(xbuf.xtrim.line25) v(xbuf.xtrim.line26) v(xbuf.xtrim.line27) v(xbuf.xtrim.line28)
+ v(xbuf.xtrim.line29) v(xbuf.xtrim.line30) v(xbuf.xtrim.line31) v(xbuf.xtrim.line32)
+ v(xbuf.xtrim.line33) v(xbuf.xtrim.line34) v(xbuf.xtrim.line35) v(xbuf.xtrim.line36)
+ v(xbuf.xtrim.line37) v(xbuf.xtrim.line38) v(xbuf.xtrim.line39) v(xbuf.xtrim.line40)
+ v(xbuf.xtrim.line41) v(xbuf.xtrim.line42) v(xbuf.xtrim.line43) v(xbuf.xtrim.line44)
+ v(xbuf.xtrim.line45) v(xbuf.xtrim.line46) v(xbuf.xtrim.line47) v(xbuf.xtrim.line48)
+ v(xbuf.xtrim.line49) v(xbuf.xtrim.line50) v(xbuf.xtrim.line51) v(xbuf.xtrim.line52)
+ v(xbuf.xtrim.line53) v(xbuf.xtrim.line54) v(xbuf.xtrim.line55) v(xbuf.xtrim.line56)
+ v(xbuf.xtrim.line57) v(xbuf.xtrim.line58) v(xbuf.xtrim.line59) v(xbuf.xtrim.line60)
+ v(xbuf.xtrim.line61) v(xbuf.xtrim.line62) v(xbuf.xtrim.line63)

.control
set num_threads=1

dc vwalk 0 63 1
let points = length(v(out))
let supply_now = v(vdda)[0]
let failed = 0
if points < 64
  let failed = 1
  set reason = "the sweep stopped after $&points of 64 points"
end

* row 16 and column 0 high, every other line low, at every point
if failed = 0
  let wrong_lines = 0
  let k = 0
  while k < 32
    set idx = "$&k"
    if k = 16
      if vecmin(v(row$idx)) < 0.9*supply_now
        let wrong_lines = wrong_lines + 1
      end
    else
      if vecmax(v(row$idx)) > 0.1
        let wrong_lines = wrong_lines + 1
      end
    end
    if k = 0
      if vecmin(v(col$idx)) < 0.9*supply_now
        let wrong_lines = wrong_lines + 1
      end
    else
      if vecmax(v(col$idx)) > 0.1
        let wrong_lines = wrong_lines + 1
      end
    end
    let k = k + 1
  end
  if wrong_lines > 0
    let failed = 1
    set reason = "$&wrong_lines row or column lines not as set"
  end
end

* code of each walked point from its pins, output by code
let out_mv = vector(64)
let seen = vector(64)*0
let wrong_pins = 0
let wrong_thermometer = 0
let worst_code = -1
if failed = 0
  let logic_high = vecmax(v(trim5))
  let i = 0
  while i < 64
    let p = i
    let code = 0
    let weight = 1
    let n = 0
    while n < 6
      set bit = "$&n"
      let pin = v(trim$bit)[p]
      if pin > 0.9*logic_high
        let code = code + weight
      else
        if pin > 0.1*logic_high
          let wrong_pins = wrong_pins + 1
        end
      end
      let weight = 2*weight
      let n = n + 1
    end
    let seen[code] = seen[code] + 1
    let out_mv[code] = (v(out)[p] - 0.762)*1000

    * line j high exactly when the code is j or more
    let j = 1
    while j < 64
      set line = "$&j"
      let level = v(xbuf.xtrim.line$line)[p]
      if j > code
        if level > 0.1
          let wrong_thermometer = wrong_thermometer + 1
          let worst_code = code
        end
      else
        if level < 0.9*supply_now
          let wrong_thermometer = wrong_thermometer + 1
          let worst_code = code
        end
      end
      let j = j + 1
    end
    let i = i + 1
  end
  if wrong_pins > 0
    let failed = 1
    set reason = "$&wrong_pins trim pin levels between the rails"
  end
  if vecmin(seen) < 1
    let failed = 1
    set reason = "not every trim code was walked"
  end
  if wrong_thermometer > 0
    let failed = 1
    set reason = "$&wrong_thermometer thermometer lines wrong, last at code $&worst_code"
  end
end

* each code against the level that code 0 and the nominal step predict
* The nominal step is the unit current ratio (1/120) times the 64 mV swap.
let unit_step_mv = 64/120
let steps = vector(63)
let prediction_mv = 0
if failed = 0
  let k = 0
  while k < 63
    let steps[k] = out_mv[k+1] - out_mv[k]
    let k = k + 1
  end
  let prediction_mv = vecmax(abs(out_mv - out_mv[0] - unit_step_mv*vector(64)))
  if prediction_mv > 2
    let failed = 1
    set reason = "a trim code lies $&prediction_mv mV from its predicted level"
  end
end
let nearest_mv = vecmin(abs(out_mv))
if failed = 0
  if nearest_mv > 2
    let failed = 1
    set reason = "no trim code within 2 mV of 0.762 V (nearest $&nearest_mv mV)"
  end
end

if failed = 0
  let middle = (out_mv[31] + out_mv[32])/2
  let span_down_mv = middle - out_mv[0]
  let span_up_mv = out_mv[63] - middle
  let step_max_mv = vecmax(abs(steps))
  let step_min_mv = vecmin(steps)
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
else
  echo "ERROR: $reason, no figures"
end
.endc
.end
