Kalora trim shifter, bit levels and supply current over a sweep of its pin

vdda vdda 0 {vdd}
vlogic logic_supply 0 {vddd}
ibias vdda ibias 5u
xbias ibias vbp vcp vbn vcn vdda 0 kalora_bias

* shifter on a supply of its own, so that its current is read alone
vshift shift_supply 0 {vdd}

* pin from 0 up to VDDD at index 1 and back to 0 at index 2
vindex index 0 0
bpin pin 0 v = {vddd} * (v(index) < 1 ? v(index) : 2 - v(index))

xdut pin bit bitn vbp shift_supply 0 kalora_trim_shifter

.control
set num_threads=1
save v(index) v(pin) v(bit) v(bitn) v(shift_supply) v(logic_supply) i(vshift)

* Fall-backs, counted by the post script from the log. Each analysis starts from the
* zero state, where the bias needs gmin stepping, so the pin-low point is first solved
* on its own and may take it. Both sweeps repeat that point and then walk up and down,
* each point by Newton from the last, and any further gmin stepping, source stepping
* or transient operating point there is a fall-back.
echo "fallback section: fresh start"
dc vindex 0 0 1
echo "fallback section: end"
let start_bitn = v(bitn)
set start_bitn = "$&start_bitn"

* whole steps of the pin, as the trim walk takes them, then a hundredth at a time
echo "fallback section: walk steps after start"
dc vindex 0 2 1
echo "fallback section: end"

echo "fallback section: walk sweep after start"
dc vindex 0 2 0.01
echo "fallback section: end"

* pin low at the ends of the sweep, high in the middle
let top = 100
let last = length(v(index)) - 1
let supply_level = v(shift_supply)[0]
let pin_low_max = max(abs(v(pin)[0]), abs(v(pin)[last]))
let pin_high_miss = abs(v(pin)[top] - v(logic_supply)[0])

let off_low = vector(4)
let off_low[0] = v(bit)[0]
let off_low[1] = supply_level - v(bitn)[0]
let off_low[2] = v(bit)[last]
let off_low[3] = supply_level - v(bitn)[last]
let off_rail_low_mv = vecmax(abs(off_low)) * 1000
let off_rail_high_mv = max(abs(supply_level - v(bit)[top]), abs(v(bitn)[top])) * 1000
let off_rail_max_mv = max(off_rail_low_mv, off_rail_high_mv)

* current from the shifter's supply, pin low and high, and its peak near the flip
let supply_amps = -i(vshift)
let static_ua_low = max(supply_amps[0], supply_amps[last]) * 1e6
let static_ua_high = supply_amps[top] * 1e6
let peak_ua = vecmax(supply_amps) * 1e6

* pin level where BIT passes half of VDDA, up and down
let half = supply_level / 2
meas dc flip_up_v find v(pin) when v(bit)=half rise=1
meas dc flip_down_v find v(pin) when v(bit)=half fall=1
let hysteresis_mv = (flip_up_v - flip_down_v) * 1000

if last <> 200 or pin_low_max > 1e-6 or pin_high_miss > 1e-6
  echo "ERROR: the sweep did not reach 0, VDDD and 0 at points 0, 100 and 200, no figures"
  quit 1
end
let start_miss = abs(v(bitn)[0] - $start_bitn)
if start_miss > 1e-6
  echo "ERROR: the sweep's first point is not the pin-low point solved alone, no figures"
  quit 1
end

echo "off_rail_low_mv = $&off_rail_low_mv"
echo "off_rail_high_mv = $&off_rail_high_mv"
echo "off_rail_max_mv = $&off_rail_max_mv"
echo "static_ua_low = $&static_ua_low"
echo "static_ua_high = $&static_ua_high"
echo "peak_ua = $&peak_ua"
echo "hysteresis_mv = $&hysteresis_mv"
.endc
.end
