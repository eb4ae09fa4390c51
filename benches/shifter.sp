Kalora level shifter, flip time and static current into a row line

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* input from a logic-rail pulse through a kit inverter
vstim stim 0 pulse({vddd} 0 100n 500p 500p 200n 400n)
xdrive in stim vddd 0 sg13g2_inv_1

xdut in row vddd vdda 0 kalora_level_shifter

* row line load
* The row line is modelled as the gates of its 32 tap switches, with their
* channels on a mid-scale tap, plus the wire. Together they make about 100 fF.
vtap tap 0 0.76
xgate0 tap row tap 0 sg13_hv_nmos w=0.3u l=0.45u ng=1
xgate1 tap row tap 0 sg13_hv_nmos w=0.3u l=0.45u ng=1
xgate2 tap row tap 0 sg13_hv_nmos w=0.3u l=0.45u ng=1
xgate3 tap row tap 0 sg13_hv_nmos w=0.3u l=0.45u ng=1
xgate4 tap row tap 0 sg13_hv_nmos w=0.3u l=0.45u ng=1
xgate5 tap row tap 0 sg13_hv_nmos w=0.3u l=0.45u ng=1
xgate6 tap row tap 0 sg13_hv_nmos w=0.3u l=0.45u ng=1
xgate7 tap row tap 0 sg13_hv_nmos w=0.3u l=0.45u ng=1
xgate8 tap row tap 0 sg13_hv_nmos w=0.3u l=0.45u ng=1
xgate9 tap row tap 0 sg13_hv_nmos w=0.3u l=0.45u ng=1
xgate10 tap row tap 0 sg13_hv_nmos w=0.3u l=0.45u ng=1
xgate11 tap row tap 0 sg13_hv_nmos w=0.3u l=0.45u ng=1
xgate12 tap row tap 0 sg13_hv_nmos w=0.3u l=0.45u ng=1
xgate13 tap row tap 0 sg13_hv_nmos w=0.3u l=0.45u ng=1
xgate14 tap row tap 0 sg13_hv_nmos w=0.3u l=0.45u ng=1
xgate15 tap row tap 0 sg13_hv_nmos w=0.3u l=0.45u ng=1
xgate16 tap row tap 0 sg13_hv_nmos w=0.3u l=0.45u ng=1
xgate17 tap row tap 0 sg13_hv_nmos w=0.3u l=0.45u ng=1
xgate18 tap row tap 0 sg13_hv_nmos w=0.3u l=0.45u ng=1
xgate19 tap row tap 0 sg13_hv_nmos w=0.3u l=0.45u ng=1
xgate20 tap row tap 0 sg13_hv_nmos w=0.3u l=0.45u ng=1
xgate21 tap row tap 0 sg13_hv_nmos w=0.3u l=0.45u ng=1
xgate22 tap row tap 0 sg13_hv_nmos w=0.3u l=0.45u ng=1
xgate23 tap row tap 0 sg13_hv_nmos w=0.3u l=0.45u ng=1
xgate24 tap row tap 0 sg13_hv_nmos w=0.3u l=0.45u ng=1
xgate25 tap row tap 0 sg13_hv_nmos w=0.3u l=0.45u ng=1
xgate26 tap row tap 0 sg13_hv_nmos w=0.3u l=0.45u ng=1
xgate27 tap row tap 0 sg13_hv_nmos w=0.3u l=0.45u ng=1
xgate28 tap row tap 0 sg13_hv_nmos w=0.3u l=0.45u ng=1
xgate29 tap row tap 0 sg13_hv_nmos w=0.3u l=0.45u ng=1
xgate30 tap row tap 0 sg13_hv_nmos w=0.3u l=0.45u ng=1
xgate31 tap row tap 0 sg13_hv_nmos w=0.3u l=0.45u ng=1
* estimated wire load of the row line
cwire row 0 75f

.control
set num_threads=1
save v(in) v(row) v(vddd) v(vdda) i(vdda)
tran 20p 500n

* input high from 100 ns to 300 ns, after the kit inverter
let half_in = v(vddd)[0] / 2
let half_out = v(vdda)[0] / 2
meas tran rise_s trig v(in) val=$&half_in rise=1 targ v(row) val=$&half_out rise=1
meas tran fall_s trig v(in) val=$&half_in fall=1 targ v(row) val=$&half_out fall=1

* static supply current, input held low and then high
meas tran idd_low avg i(vdda) from=50n to=95n
meas tran idd_high avg i(vdda) from=250n to=295n
meas tran row_low_max max v(row) from=50n to=95n
meas tran row_high_min min v(row) from=250n to=295n

let rise_ns = rise_s * 1e9
let fall_ns = fall_s * 1e9
let flip_max_ns = rise_ns
if fall_ns > rise_ns
  let flip_max_ns = fall_ns
end
let static_na = abs(idd_low) * 1e9
if abs(idd_high) * 1e9 > static_na
  let static_na = abs(idd_high) * 1e9
end

* A row that never reached its rails voids the run.
if row_low_max > 0.1
  echo "error: row line above 0.1 V with the input low"
  quit 1
end
let row_high_limit = 0.9 * v(vdda)[0]
if row_high_min < row_high_limit
  echo "error: row line below 0.9 VDDA with the input high"
  quit 1
end

echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"
echo "flip_max_ns = $&flip_max_ns"
echo "static_na = $&static_na"
.endc
.end
