Kalora buffer loop gain, slew and settling
* One copy of buffer and bias serves every run. The input source is moved to each
* level in turn, and the two halves of a Middlebrook probe at INN-OUT are two AC runs
* at the same operating point. The full-scale step runs last on the same copy.

vdda vdda 0 {vdd}
vlo lo 0 0.25
vhi hi 0 0.282

* trim code 32 at logic-rail levels
vlowbit lowbit 0 0
vhighbit highbit 0 {vddd}

* bias, buffer and trim DAC in the order of kalora_dac
ibias vdda ibias 5u
xbias ibias vbp vcp vbn vcn vdda 0 kalora_bias
vin src 0 dc 0.25 pwl(0 0.25 1u 0.25 1.01u 1.273 5u 1.273 5.01u 0.25 9u 0.25)
xrs src inp 0 rppd w=1u l=154u
xrlo lo trim_lo 0 rppd w=2u l=2u
xrhi hi trim_hi 0 rppd w=1u l=31u
xbuf vdda 0 inp fb out trim_sel trim_mid vbp vcp vbn vcn kalora_buffer
xtrim lowbit lowbit lowbit lowbit lowbit highbit trim_lo trim_hi trim_sel trim_mid vbp vcp vdda 0
+ kalora_trim_dac
vinj fb out dc 0 ac 1
iinj 0 fb dc 0 ac 0
rl out 0 20k
cl out 0 50p

.save v(out) v(fb) i(vinj)

.control
set num_threads=1
let pm_worst = 1000
let gm_worst = 1000
let lg_worst = 1000
foreach tag 250 762 1273
  if $tag = 250
    alter vin dc = 0.25
  end
  if $tag = 762
    alter vin dc = 0.762
  end
  if $tag = 1273
    alter vin dc = 1.273
  end

  * final levels of the step
  if $tag = 250
    op
    set flo = $&v(out)
  end
  if $tag = 1273
    op
    set fhi = $&v(out)
  end

  * voltage half, then current half
  alter vinj acmag = 1
  alter iinj acmag = 0
  ac dec 20 10 1g
  set voltage_plot = $curplot
  let tv = -v(out)/v(fb)
  alter vinj acmag = 0
  alter iinj acmag = 1
  ac dec 20 10 1g
  let freq = frequency
  let npts = length(freq)
  let iout = i(vinj)
  let ti = iout/(1-iout)
  let tv = {$voltage_plot}.tv
  let tt = (tv*ti-1)/(tv+ti+2)
  let mag = db(tt)
  let ph = 180/pi*cph(tt)
  wrdata loop_gain_{$tag}.txt mag ph
  let dcgain = mag[0]

  * unity-gain crossing
  let k = 1
  let ugf = 0
  let pm = 0
  while k < npts
    if mag[k] < 0
      let frac = mag[k-1]/(mag[k-1]-mag[k])
      let ugf = freq[k-1]+frac*(freq[k]-freq[k-1])
      let pm = 180+ph[k-1]+frac*(ph[k]-ph[k-1])
      break
    end
    let k = k+1
  end

  * phase crossing at -180 degrees; without one the last point bounds the margin
  let k = 1
  let gmv = -mag[npts-1]
  while k < npts
    if ph[k] < -180
      let frac = (ph[k-1]+180)/(ph[k-1]-ph[k])
      let gmv = -(mag[k-1]+frac*(mag[k]-mag[k-1]))
      break
    end
    let k = k+1
  end
  let ugf_mhz = ugf/1e6
  echo pm_{$tag}_deg = $&pm
  echo gm_{$tag}_db = $&gmv
  echo ugf_{$tag}_mhz = $&ugf_mhz
  echo loop_gain_{$tag}_db = $&dcgain
  if pm < pm_worst
    let pm_worst = pm
  end
  if gmv < gm_worst
    let gm_worst = gmv
  end
  if dcgain < lg_worst
    let lg_worst = dcgain
  end
end
echo "phase_margin_deg = $&pm_worst"
echo "gain_margin_db = $&gm_worst"
echo "loop_gain_min_db = $&lg_worst"

* full-scale step back from the top level to the one at the start
alter vinj acmag = 0
alter iinj acmag = 0
alter vin dc = 0.25
tran 5n 9u
let lo20 = 0.25+0.2*1.023
let lo80 = 0.25+0.8*1.023
meas tran t20r when v(out)=lo20 rise=1
meas tran t80r when v(out)=lo80 rise=1
meas tran t80f when v(out)=lo80 fall=1
meas tran t20f when v(out)=lo20 fall=1
let slew_rise_vus = 0.6*1.023/(t80r-t20r)/1e6
let slew_fall_vus = 0.6*1.023/(t20f-t80f)/1e6
let err_hi = abs(v(out)-$fhi)
let err_lo = abs(v(out)-$flo)
meas tran t_hi when err_hi=0.5m cross=last from=1u to=5u
meas tran t_lo when err_lo=0.5m cross=last from=5u to=9u
let settle_rise_us = (t_hi-1u)*1e6
let settle_fall_us = (t_lo-5u)*1e6
echo "slew_rise_vus = $&slew_rise_vus"
echo "slew_fall_vus = $&slew_fall_vus"
echo "settle_rise_us = $&settle_rise_us"
echo "settle_fall_us = $&settle_fall_us"
.endc
.end
