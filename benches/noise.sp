Kalora noise bench: output noise at code 512, with the trim string's share

* KLU has no noise analysis in ngspice, so this deck goes back to the Sparse solver.
.option sparse

vdda vdda 0 {vdd}
ibias vdda ibias 5u

* references, through the output resistance of the chip's reference buffers
vrefh refh_source 0 1.274
rrefh refh_source vrefh 10
vrefl refl_source 0 dc 0.25 ac 1
rrefl refl_source vrefl 10

* trim pins at code 32
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
vtrim4 trim4 0 0
vtrim5 trim5 0 {vddd}

* bias, buffer, trim DAC and array in the order of kalora_dac
xbias ibias vbp vcp vbn vcn vdda 0 kalora_bias
xbuffer vdda 0 tap_out vout vout trim_sel trim_mid vbp vcp vbn vcn kalora_buffer
xtrim trim0 trim1 trim2 trim3 trim4 trim5 trim_lo trim_hi trim_sel trim_mid vbp vcp vdda 0
+ kalora_trim_dac

* The array is its schematic, as kalora_array_schematic from kalora.noise. The extracted
* array's 19,000 capacitors stall ngspice's Sparse solver (no operating point after 20 CPU
* minutes, 34 s without them), and the extraction holds capacitance only, which at 1 and
* 10 kHz does not reach the output noise.
xarray vrefh vrefl row0 row1 row2 row3 row4 row5 row6 row7 row8 row9 row10 row11 row12 row13 row14 row15 row16
+ row17 row18 row19 row20 row21 row22 row23 row24 row25 row26 row27 row28 row29 row30 row31
+ col0 col1 col2 col3 col4 col5 col6 col7 col8 col9 col10 col11 col12 col13 col14 col15 col16
+ col17 col18 col19 col20 col21 col22 col23 col24 col25 col26 col27 col28 col29 col30 col31
+ tap_out trim_lo trim_hi 0 kalora_array_schematic

* code 512, row 16 and column 0
.include line_drivers.inc

* output load
cload vout 0 50p
rload vout 0 20k

.control
set num_threads=1

* trim code 32, then code 0, where TRIM_SEL sits on TRIM_LO and the string's noise at
* TRIM_MID is no longer shared by both gates of the auxiliary pair
foreach trim_code 32 0
  if $trim_code = 0
    alter vtrim5 dc=0
  end

  * The operating point must put VOUT within 2 mV of its level at the trim code (one
  * nominal step of 0.533 mV a code from 0.762 V at code 32), or the noise is not this circuit's.
  op
  let vout_now = v(vout)
  let vout_miss = vout_now - (0.762 - (32 - $trim_code) * 0.533m)
  echo "trim code $trim_code: VOUT $&vout_now V, $&vout_miss V from its level"
  if abs(vout_miss) > 2m
    echo "ERROR: the operating point at trim code $trim_code is not the buffer's"
  end
  setplot const

  * the two frequencies only, with each device's part of the output noise
  noise v(vout) vrefl dec 1 1k 10k 1
  setplot previous
  let total_power = onoise_spectrum^2

  * the string's 63 units: unit 32 in two halves, the others at every depth of the
  * two nested segments
  let string_power = onoise_n.xtrim.xmid_low.nr1^2 + onoise_n.xtrim.xmid_high.nr1^2
  let tree_power = onoise_n.xtrim.xpass.xn_a.nsg13_hv_nmos^2 + onoise_n.xtrim.xpass.xn_b.nsg13_hv_nmos^2
  let units = 2
  let passes = 1
  foreach top xlow xhigh
    let depth = 0
    while depth < 5
      let index = 0
      while index < 2^depth
        set path = n.xtrim.{$top}
        let rest = index
        let level = 0
        while level < depth
          if rest - 2 * floor(rest / 2) > 0.5
            set path = {$path}.xhigh
          else
            set path = {$path}.xlow
          end
          let rest = floor(rest / 2)
          let level = level + 1
        end
        set unit_name = onoise_{$path}.xunit.xr.nr1
        set pass_a = onoise_{$path}.xpass.xn_a.nsg13_hv_nmos
        set pass_b = onoise_{$path}.xpass.xn_b.nsg13_hv_nmos
        let string_power = string_power + {$unit_name}^2
        let tree_power = tree_power + {$pass_a}^2 + {$pass_b}^2
        let units = units + 1
        let passes = passes + 1
        let index = index + 1
      end
      let depth = depth + 1
    end
  end
  echo "trim code $trim_code: $&units string resistors and $&passes passes summed"

  * a poly resistor must be seen to make noise, or the share means nothing
  if string_power[0] <= 0 or string_power[1] <= 0
    echo "ERROR: the trim string's poly units show no noise"
  end

  let onoise_nv = onoise_spectrum * 1e9
  let string_pct = 100 * string_power / total_power
  let tree_pct = 100 * tree_power / total_power
  let noise_1k = onoise_nv[0]
  let noise_10k = onoise_nv[1]
  let string_1k = string_pct[0]
  let string_10k = string_pct[1]
  let tree_1k = tree_pct[0]
  let tree_10k = tree_pct[1]
  if $trim_code = 32
    set suffix = ""
  else
    set suffix = "_trim0"
  end
  echo "onoise_1k{$suffix}_nv = $&noise_1k"
  echo "onoise_10k{$suffix}_nv = $&noise_10k"
  echo "trim_share_1k{$suffix}_pct = $&string_1k"
  echo "trim_share_10k{$suffix}_pct = $&string_10k"
  echo "tree_share_1k{$suffix}_pct = $&tree_1k"
  echo "tree_share_10k{$suffix}_pct = $&tree_10k"
  setplot const
end
.endc
.end
