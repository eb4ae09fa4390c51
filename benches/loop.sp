Kalora buffer loop gain, slew and settling
* Every input level has two copies of buffer and bias, one for each half of a
* Middlebrook probe at INN-OUT, so both halves come from one AC run. A seventh
* copy takes the full-scale step.

vdda vdda 0 {vdd}
vlo lo 0 0.25
vhi hi 0 0.282
vlowbit lowbit 0 0
vlogic logic_supply 0 {vddd}
vhighbit highbit 0 {vddd}

* v250
ibias_v250 vdda ibias_v250 5u
xbias_v250 ibias_v250 vbp_v250 vcp_v250 vbn_v250 vcn_v250 vdda 0 kalora_bias
vin_v250 src_v250 0 0.25
xrs_v250 src_v250 inp_v250 0 rppd w=1u l=154u
xrlo_v250 lo lo_v250 0 rppd w=2u l=2u
xrhi_v250 hi hi_v250 0 rppd w=1u l=31u
xbuf_v250 logic_supply vdda 0 inp_v250 fb_v250 out_v250 lo_v250 hi_v250 lowbit lowbit lowbit lowbit lowbit highbit
+ vbp_v250 vcp_v250 vbn_v250 vcn_v250 kalora_buffer
vinj_v250 fb_v250 out_v250 dc 0 ac 1
iinj_v250 0 fb_v250 dc 0 ac 0
rl_v250 out_v250 0 20k
cl_v250 out_v250 0 50p

* i250
ibias_i250 vdda ibias_i250 5u
xbias_i250 ibias_i250 vbp_i250 vcp_i250 vbn_i250 vcn_i250 vdda 0 kalora_bias
vin_i250 src_i250 0 0.25
xrs_i250 src_i250 inp_i250 0 rppd w=1u l=154u
xrlo_i250 lo lo_i250 0 rppd w=2u l=2u
xrhi_i250 hi hi_i250 0 rppd w=1u l=31u
xbuf_i250 logic_supply vdda 0 inp_i250 fb_i250 out_i250 lo_i250 hi_i250 lowbit lowbit lowbit lowbit lowbit highbit
+ vbp_i250 vcp_i250 vbn_i250 vcn_i250 kalora_buffer
vinj_i250 fb_i250 out_i250 dc 0 ac 0
iinj_i250 0 fb_i250 dc 0 ac 1
rl_i250 out_i250 0 20k
cl_i250 out_i250 0 50p

* v762
ibias_v762 vdda ibias_v762 5u
xbias_v762 ibias_v762 vbp_v762 vcp_v762 vbn_v762 vcn_v762 vdda 0 kalora_bias
vin_v762 src_v762 0 0.762
xrs_v762 src_v762 inp_v762 0 rppd w=1u l=154u
xrlo_v762 lo lo_v762 0 rppd w=2u l=2u
xrhi_v762 hi hi_v762 0 rppd w=1u l=31u
xbuf_v762 logic_supply vdda 0 inp_v762 fb_v762 out_v762 lo_v762 hi_v762 lowbit lowbit lowbit lowbit lowbit highbit
+ vbp_v762 vcp_v762 vbn_v762 vcn_v762 kalora_buffer
vinj_v762 fb_v762 out_v762 dc 0 ac 1
iinj_v762 0 fb_v762 dc 0 ac 0
rl_v762 out_v762 0 20k
cl_v762 out_v762 0 50p

* i762
ibias_i762 vdda ibias_i762 5u
xbias_i762 ibias_i762 vbp_i762 vcp_i762 vbn_i762 vcn_i762 vdda 0 kalora_bias
vin_i762 src_i762 0 0.762
xrs_i762 src_i762 inp_i762 0 rppd w=1u l=154u
xrlo_i762 lo lo_i762 0 rppd w=2u l=2u
xrhi_i762 hi hi_i762 0 rppd w=1u l=31u
xbuf_i762 logic_supply vdda 0 inp_i762 fb_i762 out_i762 lo_i762 hi_i762 lowbit lowbit lowbit lowbit lowbit highbit
+ vbp_i762 vcp_i762 vbn_i762 vcn_i762 kalora_buffer
vinj_i762 fb_i762 out_i762 dc 0 ac 0
iinj_i762 0 fb_i762 dc 0 ac 1
rl_i762 out_i762 0 20k
cl_i762 out_i762 0 50p

* v1273
ibias_v1273 vdda ibias_v1273 5u
xbias_v1273 ibias_v1273 vbp_v1273 vcp_v1273 vbn_v1273 vcn_v1273 vdda 0 kalora_bias
vin_v1273 src_v1273 0 1.273
xrs_v1273 src_v1273 inp_v1273 0 rppd w=1u l=154u
xrlo_v1273 lo lo_v1273 0 rppd w=2u l=2u
xrhi_v1273 hi hi_v1273 0 rppd w=1u l=31u
xbuf_v1273 logic_supply vdda 0 inp_v1273 fb_v1273 out_v1273 lo_v1273 hi_v1273 lowbit lowbit lowbit lowbit lowbit highbit
+ vbp_v1273 vcp_v1273 vbn_v1273 vcn_v1273 kalora_buffer
vinj_v1273 fb_v1273 out_v1273 dc 0 ac 1
iinj_v1273 0 fb_v1273 dc 0 ac 0
rl_v1273 out_v1273 0 20k
cl_v1273 out_v1273 0 50p

* i1273
ibias_i1273 vdda ibias_i1273 5u
xbias_i1273 ibias_i1273 vbp_i1273 vcp_i1273 vbn_i1273 vcn_i1273 vdda 0 kalora_bias
vin_i1273 src_i1273 0 1.273
xrs_i1273 src_i1273 inp_i1273 0 rppd w=1u l=154u
xrlo_i1273 lo lo_i1273 0 rppd w=2u l=2u
xrhi_i1273 hi hi_i1273 0 rppd w=1u l=31u
xbuf_i1273 logic_supply vdda 0 inp_i1273 fb_i1273 out_i1273 lo_i1273 hi_i1273 lowbit lowbit lowbit lowbit lowbit highbit
+ vbp_i1273 vcp_i1273 vbn_i1273 vcn_i1273 kalora_buffer
vinj_i1273 fb_i1273 out_i1273 dc 0 ac 0
iinj_i1273 0 fb_i1273 dc 0 ac 1
rl_i1273 out_i1273 0 20k
cl_i1273 out_i1273 0 50p

* step
ibias_step vdda ibias_step 5u
xbias_step ibias_step vbp_step vcp_step vbn_step vcn_step vdda 0 kalora_bias
vin_step src_step 0 pwl(0 0.25 1u 0.25 1.01u 1.273 5u 1.273 5.01u 0.25 9u 0.25)
xrs_step src_step inp_step 0 rppd w=1u l=154u
xrlo_step lo lo_step 0 rppd w=2u l=2u
xrhi_step hi hi_step 0 rppd w=1u l=31u
xbuf_step logic_supply vdda 0 inp_step fb_step out_step lo_step hi_step lowbit lowbit lowbit lowbit lowbit highbit
+ vbp_step vcp_step vbn_step vcn_step kalora_buffer
vfb_step fb_step out_step 0
rl_step out_step 0 20k
cl_step out_step 0 50p

.control
set num_threads=1
op
set fhi = $&v(out_v1273)
set flo = $&v(out_v250)

ac dec 20 10 1g
let freq = frequency
let npts = length(freq)
let pm_worst = 1000
let gm_worst = 1000
foreach tag 250 762 1273
  let tv = -v(out_v$tag)/v(fb_v$tag)
  let iout = i(vinj_i$tag)
  let ti = iout/(1-iout)
  let tt = (tv*ti-1)/(tv+ti+2)
  let mag = db(tt)
  let ph = 180/pi*cph(tt)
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
end
echo "phase_margin_deg = $&pm_worst"
echo "gain_margin_db = $&gm_worst"

* full-scale step, final levels from the operating point of the DC copies
tran 5n 9u
let lo20 = 0.25+0.2*1.023
let lo80 = 0.25+0.8*1.023
meas tran t20r when v(out_step)=lo20 rise=1
meas tran t80r when v(out_step)=lo80 rise=1
meas tran t80f when v(out_step)=lo80 fall=1
meas tran t20f when v(out_step)=lo20 fall=1
let slew_rise_vus = 0.6*1.023/(t80r-t20r)/1e6
let slew_fall_vus = 0.6*1.023/(t20f-t80f)/1e6
let err_hi = abs(v(out_step)-$fhi)
let err_lo = abs(v(out_step)-$flo)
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
