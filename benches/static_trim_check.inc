* Trim shifter check at check_time: each bit at VDDA and its complement at VSS for a set
* bit of trim_code, the other way round for a clear one, both within 0.1 VDDA of their rail.
* Needs check_time and trim_code, and static_save.inc's trim nodes. A miss ends the run in an error.
let supply_now = v(vdda)
let last = mean(time lt check_time) * length(time)
let rail_band = 0.1 * supply_now[last]
let wrong_bits = 0
let code_left = trim_code
let bit = 0
while bit < 6
  let bb = bit
  set idx = "$&bb"
  let bit_level = v(xdac.xtrim.s$idx)
  let complement_level = v(xdac.xtrim.s{$idx}n)
  let bit_set = code_left - 2 * floor(code_left / 2)
  let code_left = floor(code_left / 2)
  if bit_set > 0.5
    let bit_miss = supply_now[last] - bit_level[last]
    let complement_miss = complement_level[last]
  else
    let bit_miss = bit_level[last]
    let complement_miss = supply_now[last] - complement_level[last]
  end
  if bit_miss > rail_band
    let wrong_bits = wrong_bits + 1
    echo "static check: trim bit $idx is off its rail"
  end
  if complement_miss > rail_band
    let wrong_bits = wrong_bits + 1
    echo "static check: trim bit $idx complement is off its rail"
  end
  let bit = bit + 1
end
if wrong_bits > 0
  echo "ERROR: trim shifter check failed at $&wrong_bits points"
else
  echo "static check: trim bits and complements on their rails for trim code $&trim_code"
end
