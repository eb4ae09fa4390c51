* Static code check at check_time: exactly the selected ROW and COL lines
* above 0.9 VDDA, every other line below 0.1 V, VOUT within vout_tolerance
* (2 mV unless a trim search sets it wider) of its ideal level.
* Needs check_time, selected_row, selected_column, vout_ideal and vout_tolerance. Any miss ends the run in
* an error, so that no figure is printed for an unknown code.
let supply_now = v(vdda)
let last = mean(time lt check_time) * length(time)
let line_high = 0.9 * supply_now[last]
let wrong_lines = 0
let k = 0
while k < 32
  let kk = k
  set idx = "$&kk"
  let row_level = v(xdac.row$idx)
  let column_level = v(xdac.col$idx)
  if kk = selected_row
    if row_level[last] < line_high
      let wrong_lines = wrong_lines + 1
      echo "static check: ROW$idx is low"
    end
  else
    if row_level[last] > 0.1
      let wrong_lines = wrong_lines + 1
      echo "static check: ROW$idx is not off"
    end
  end
  if kk = selected_column
    if column_level[last] < line_high
      let wrong_lines = wrong_lines + 1
      echo "static check: COL$idx is low"
    end
  else
    if column_level[last] > 0.1
      let wrong_lines = wrong_lines + 1
      echo "static check: COL$idx is not off"
    end
  end
  let k = k + 1
end
let vout_now = v(vout)
let vout_last = vout_now[last]
let vout_miss = vout_last - vout_ideal
echo "static check: VOUT $&vout_last V, $&vout_miss V from ideal"
if abs(vout_miss) > vout_tolerance
  let wrong_lines = wrong_lines + 1
end
if wrong_lines > 0
  echo "ERROR: static code check failed at $&wrong_lines points"
end
