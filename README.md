# Kalora

Kalora is a 10-bit folded resistor-string DAC with a trimmed class-AB output buffer, built
as a hard macro on IHP SG13G2 for the LED drive and ambient-cancellation loop of a wearable
PPG front end. The output spans 0.250 V to 1.273 V in 1 mV steps into 50 pF in parallel
with 20 kOhm. The analog rail VDDA is 3.0 to 3.6 V, the digital interface runs from the
1.2 V logic rail (1.08 to 1.32 V), and the junction range is -20 to 85 C.

The design is judged by its linearity when hot. Every off switch on a column bus leaks
into the selected tap, and that current flows through the tap's Thevenin resistance. We
keep it small with a 0.25 V bottom reference (every off pass nMOS sits at a gate-source
voltage of -0.25 V or less), minimum-size tap switches whose bus-side drains are shared
in pairs, and a 160 kOhm string.

## Block diagram

```
 D[9:0] CLK RST_N (VDDD)
        |
        v
 +---------------+  ROW_SEL[31:0]   +------------------------+  ROW[31:0]  (VDDA)
 | kalora_logic  |  COL_SEL[31:0]   | kalora_shifter_row     |  COL[31:0]
 | register and  |----------------->| 64 x                   |-------------+
 | 5:32 decoders |     (VDDD)       | kalora_level_shifter   |             |
 +---------------+                  +------------------------+             v
                      VREFH 1.274 V --------------------->+-------------------------------+
                      VREFL 0.250 V --------------------->| kalora_array                  |
                                                          | kalora_string: 32 x 32 rppd,  |
                                                          |   dummy ring                  |
                                                          | kalora_switches: 1024 tap and |
                                                          |   32 column nMOS switches     |
                                                          +-------------------------------+
                                                             | TAP_OUT       | TRIM_LO, TRIM_HI (taps 0 and 32)
                                                             |               v
                                                             |  +----------------------------------+
                                                             |  | kalora_trim_dac: 63 rppd units,  |<-- TRIM[5:0]
                                                             |  | 6-level pass tree, 10 pF, 6 x    |    (VDDD)
                                                             |  | static kalora_trim_shifter       |
                                                             |  +----------------------------------+
                                                             |               | TRIM_SEL, TRIM_MID
                                                             v               v
 IBIAS 5 uA -->+-------------+  bias   +---------------------------------------------+
               | kalora_bias |-------->| kalora_buffer: pMOS folded cascode, class-AB |--> VOUT
               +-------------+         | output, cascode Miller, auxiliary trim pair  |    50 pF || 20 kOhm
                                       +---------------------------------------------+
```

Code k selects string tap k. The row is D[9:5] and the physical column is D[4:0] XOR
{5{D[5]}}, because odd rows of the folded string run right to left. Trim code k puts tap
k of the trim DAC's string on TRIM_SEL, and TRIM_MID is the string's midpoint, so the
auxiliary pair moves the output by 126/120 of one trim unit, about 0.533 mV, a code.

`kalora_array` is drawn by `scripts/draw_array.py` (190 by 310.5 um, picture in
`doc/kalora_array.png`, made by `make png`), and every bench of the whole circuit
simulates its capacitance-only extraction beside the schematic buffer, bias, shifters and
logic.

## Results

The offset trim is the resistive trim DAC. The figures below are from one run of
`.ci/run` on a clean clone of commit dc3af84 with an empty HOME (40 minutes on 8
cores, 208.6 CPU minutes, user plus sys), and the datasheet's table and curves are drawn
from the same run. Typical is tt, 3.3 V, 27 C. The worst case is taken over the four
corners of the locked limits (typical, slow_cold, slow_hot, fast_hot) and, where the row
has samples, over ten fixed-seed mismatch samples at typical (and at slow_hot and
fast_hot for the hot-corner INL). `kalora_array` is the capacitance-only extraction of
the drawn layout in every row; the buffer, bias, trim DAC, shifters and logic are
schematics, and the noise bench runs on the schematic array (see the design notes). The
model's rows come from `kalora/model.py`, fed by block simulations of the extracted
array and the schematic buffer at the same corner and sample, and its INL is taken at
85 C against the line through the two references, after the trim at 27 C and 3.3 V. The
datasheet (`doc/datasheet.rst`) gives the same run as minimum, typical and maximum, with
its curves.

| Figure | Limit | Typical | Worst | Where | Status |
|---|---|---|---|---|---|
| Code error at 17 test codes, against the line through the mid-code output (function) | at most 1 LSB | 0.091 LSB | 0.098 LSB | fast_hot | met |
| Settling, rising steps (settle) | at most 2 us | 0.50 us | 0.68 us | slow_hot | met |
| Settling, falling steps (settle) | at most 2 us | 0.61 us | 0.75 us | slow_hot | met |
| Settling stretch goal, rising and falling | at most 1 us | 0.61 us | 0.75 us | slow_hot | met (stretch) |
| Mid-code error after trim (midcode) | within 1.5 mV | 0.244 mV | 0.244 mV | fast_hot | met |
| Mid-code error after trim, mismatch | within 1.5 mV | | -0.269 mV | sample 10 | met |
| Trimmed error over -20 to 85 C and 3.0 to 3.6 V, mismatch | within 1.5 mV | 0.246 mV | -0.441 mV | sample 6 | met |
| Mid-code error before trim | reported | 0.245 mV | -2.38 to 4.05 mV | mismatch samples | reported |
| Search decks against whole circuit at the searched trim code (a check of the midcode bench) | within 0.1 mV | -0.0013 mV | 0.0151 mV | sample 6 | met |
| Trim span down and up (trim) | at least 16 mV | 16.75 mV | 16.74 mV | fast_hot | met |
| Largest trim step (trim) | at most 0.55 mV | 0.5318 mV | 0.5318 mV | slow_cold | met |
| Largest trim step, mismatch | at most 0.55 mV | | 0.5359 mV | sample 3 | met |
| Trim walk points not reached by Newton (trim) | 0 | 0 | 0 | four corners | met |
| Trim walk points not reached by Newton, mismatch | 0 | | 1 | samples 2 and 6 | missed, pending |
| Trim shifter alone: outputs off their rails, fall-backs (trim_shifter) | at most 100 mV, 0 | 0.0000008 mV, 0 | 0.000086 mV, 0 | fast_hot | met |
| PSRR at DC (psrr) | at least 60 dB | 97.7 dB (1) | 88.4 dB | slow_hot | met |
| PSRR at 100 kHz (psrr) | at least 30 dB | 41.9 dB | 40.0 dB | slow_hot | met |
| Analog supply current with load (supply) | at most 350 uA | 259.6 uA | | typical only | met |
| Reference current (supply) | at most 8 uA | 6.42 uA | 7.04 uA | fast_hot | met |
| Phase margin, codes 0, 512, 1023, buffer, bias and trim DAC, input fed through 40 kOhm of poly at the code's level in place of the array, a margin that depends on the source impedance at the input (loop) | at least 60 deg | 78.2 deg | 77.7 deg | slow_cold | met |
| Gain margin, codes 0, 512, 1023, buffer, bias and trim DAC, input fed through 40 kOhm of poly at the code's level in place of the array, a margin that depends on the source impedance at the input (loop) | at least 10 dB | 20.7 dB | 19.8 dB | fast_hot | met |
| DC loop gain, codes 0, 512, 1023, buffer, bias and trim DAC, input fed through 40 kOhm of poly at the code's level in place of the array (loop) | at least 90 dB | 97.8 dB | 96.0 dB | slow_hot | met |
| Smallest margin over saturation, buffer and bias, codes 0, 512, 1023 (headroom) | at least 100 mV | 127.9 mV (`xp_top_b`) | 127.3 mV (`xp_top_b`) | slow_cold | met |
| Class-AB replica against output side, low_a to gate_n, code 512 (headroom) | within 20 mV | -0.7 mV | 7.6 mV | slow_hot | met |
| Class-AB replica against output side, high_a to gate_p, code 512 (headroom) | within 20 mV | -1.0 mV | 10.0 mV | slow_hot | met |
| Fold node difference, codes 0, 512, 1023 (headroom) | within 2 mV | -0.17 mV | -0.25 mV | fast_hot | met |
| Level shifter into 100 fF (shifter) | at most 50 ns | 2.8 ns | 4.3 ns | slow_hot | met |
| Logic bench failures, codes checked, reset unknowns (logic) | 0, 1024, 0 | 0, 1024, 0 | | Icarus | met |
| INL at 85 C, model (model) | at most 1 LSB | 0.335 LSB | 0.343 LSB | fast_hot | met |
| INL at 85 C, model, mismatch | at most 1 LSB | | 0.426 LSB | sample 10 | met |
| INL at 85 C, model, mismatch at slow_hot and fast_hot | at most 1 LSB | | 0.436 LSB | fast_hot, sample 5 | met |
| INL at 85 C at the slow corner, model (stretch) | at most 0.5 LSB | | 0.328 LSB | slow_hot | met (stretch) |
| Drift of the trimmed offset, 27 C and 3.3 V to the corner, model, no mismatch | within 0.1 mV | -0.0012 mV | -0.0012 mV | typical, 85 C | met |
| Main string tap moved by the trim string's loading, model | at most 0.05 LSB | 0.040 LSB | | typical only | met |
| Trim tree leakage at VOUT, model | within 10 uV | | -0.0002 uV | fast_hot, 85 C | met |
| DNL, model, mismatch | at most 0.5 LSB | | 0.012 LSB | sample 4 | met |
| Monotonic, model, mismatch | 1 | | 1 | all ten samples | met |
| Model against one deck of the extracted array, bias and buffer, 33 codes (agree) | within 0.3 mV | 0.000002 mV | 0.000005 mV | 85 C | met |
| Model settling, full scale rising, beside the settle bench (2) | reported | 0.75 us (0.50) | 0.84 us (0.68) | slow_hot | reported |
| Model settling, 0 to 512 rising, beside the settle bench (2) | reported | 0.57 us (0.44) | 0.65 us (0.53) | slow_hot | reported |
| Output noise at code 512, trim code 32, 1 kHz and 10 kHz (noise, `.noise` estimate) | reported | 225.9, 86.8 nV/rtHz | | typical only | reported |
| Trim string's share of the output noise power, 1 kHz and 10 kHz (noise) | reported | 1.1 %, 7.3 % | | typical only | reported |
| Output noise at 10 kHz and the trim string's share, trim code 0 (noise) | reported | 136.8 nV/rtHz, 63.9 % | | typical only | reported |
| Logic through the stock flow: setup slack, hold slack (flow) | at least 0 ns | 8.01 ns, 0.099 ns | | worst of slow and fast | met |
| Logic through the stock flow: route violations (flow) | 0 | 0 | | | met |
| Array alone: TAP_OUT against VREFL + k LSB, 33 codes (array_taps) | at most 100 uV | 6.4 uV | 7.0 uV | fast_hot | met |
| Array alone: leakage reaching the tap at code 512 | reported | | -0.0017 nA | fast_hot | reported |
| Array DRC, LVS and extraction (`signoff/array.toml`) | zero errors, match | | | | SIGNOFF PASS |

(1) The psrr bench reads its DC levels 3.5 us after the 0.3 V supply step, while the
trim DAC's string and filter nodes still recover from the kick through its pass gates
(about 1 MOhm and 10 pF), so the DC figures are bounds; a DC sweep of the buffer block
gives about 124 dB, and each lies far above the 60 dB limit (see the design notes).
(2) The model runs at 85 C and the settle bench at 27 C at typical; both run at 85 C at
slow_hot. The settle bench's figure is in brackets.

Every trim step lies between 0.5314 and 0.5318 mV at the four corners and between
0.5264 and 0.5359 mV over the ten samples, so the largest step under mismatch, 0.639 mV
with the binary-grouped unit pairs of the previous landing, is now met. The trim walk of
samples 2 and 6 reaches one of its 63 codes only by gmin stepping, which the row over
the samples counts; the steps there are converged DC solutions all the same. At
fast_hot over the ten samples the trimmed offset drifts by -0.185 to +0.231 mV at trim
codes 24 to 37 (model bench; the design notes list each sample with its code).

Against the previous landing (eccaf07, whose figures are those of the CI run of
52a9d10), the unit trim pairs gave way to the trim DAC and one auxiliary pair, and the
sinks went to 50 uA for its current. The mid-code error after trim went from 0.265 to
0.244 mV at typical and from -0.249 to -0.269 mV at worst over the samples, the drift
over temperature and supply under mismatch from 0.35 to -0.44 mV, the code error from
0.069 to 0.091 LSB at typical (the trim string loads string units 0 to 31) and from
0.075 to 0.098 LSB at worst, the smallest headroom margin from 135.0 to 127.3 mV, the
class-AB balances from 18.1 and 19.1 mV to 7.6 and 10.0 mV at worst, the loop gain from
97.1 to 96.0 dB, the phase margin from 78.0 to 77.7 degrees, the gain margin from 18.6 to
19.8 dB, PSRR at DC from 125.2 to 88.4 dB (a bound, see (1)) and at 100 kHz from 40.2 to
40.0 dB, the supply current from 222.9 to 259.6 uA, settling at slow_hot from 0.70 to
0.68 us rising and from 0.76 to 0.75 us falling, and the INL at 85 C from 0.340 to 0.343
LSB at worst without mismatch and from 0.416 to 0.436 LSB with it.

The model's settling is the buffer's slewing and linear settling, fitted from a step of
the buffer alone, and the tap node as a pole of its own, (R_th(k) + R_sw)(C_array + C_in),
with an overshoot per unit of the input pair's gate area fitted from block steps. The
design notes give each INL term at codes 0, 512 and 1023 and the model's settling beside
the settle bench.

Planted faults, each a patch under `tests/faults/` that `signoff run` applies to a copy:
a column fold keyed to the wrong row bit (caught by the logic bench, 516 failures), the
two branches of the trim tree's top pass swapped (caught by `trim_step`, 33.49 to 33.50
mV at the four corners), the upper half of the string drawn 0.8 % long (caught by the
model's `inl_hot`, 1.92 to 1.93 LSB), and one row pair of
string units drawn 0.8 % long, which LVS passes and the array's tap row catches (about
230 uV).

Open, and listed in `signoff/pending`: the trim walk of mismatch samples 2 and 6, which
reaches one code each by gmin stepping, and power sequencing (a VDDD detector), which
the design review found and the specification does not cover. The run of `.ci/run`
above took 208.6 CPU minutes, over the 180 that the project allows a run: the trim bench's
14 runs (about 57 minutes by their run folders), its planted fault at the four corners
(about 25), the function, settle and agreement benches and the mid-code bench's 14 runs
take most of it. Most of the time goes to whole-circuit transients (about 4,000 PSP and
r3_cmc devices and 19,000 extracted capacitors) and to DC points of the trim walk with
the array attached. Outside CI, `make crossings` runs six benches at the eight range
crossings and `make drift-split` splits the drift over the mismatch samples; the design
notes give both runs, which were made before the trim DAC.

## Running it

The project needs ngspice 45, Yosys 0.69 with `read_slang` built in, Icarus Verilog 13,
KLayout 0.30 with its Python module (`$PYTHON_EXE`), Magic 8.3, netgen 1.5, OpenROAD
26Q2 with OpenROAD-flow-scripts (`$FLOW_HOME`), the IHP SG13G2 PDK 0.3.0 under
`$PDK_ROOT`, Python 3.11 with numpy 2.4 and pytest 9.2, and `signoff` 1.6c, the sign-off
command that judges every row of the specification and runs DRC, LVS and extraction of
the drawn array. Only the last line `SIGNOFF PASS` of `signoff run` is a sign-off;
`SIGNOFF OPEN` means that the items listed in `signoff/pending` are still open. The
datasheet's plots also need matplotlib 3.11, from the Python package registry
(`pip install matplotlib`); CI does not draw them.

Build the logic netlist and the array's layout, and run the whole DAC at the typical
corner, printing its figures:

```
make dac
```

Run the tests (pytest on the product code, then `signoff run` on every configuration in
`signoff/`: `array.toml` for the drawn array, `kalora.toml` for the whole DAC over all
corners and the mismatch samples):

```
make test
```

Run each block's short bench at the crossings of the ranges that the sign-off corners
leave out (about 45 CPU minutes, not part of CI; results in the design notes):

```
make crossings
```

Split the trimmed offset's drift at fast_hot over the buffer's mismatch sources, ten samples
as drawn, with mismatch off on the unit trim pairs and with it off on the fold sinks and top
mirror, each in a patched copy of the project under `build/drift_split/` (about 11 CPU
minutes, not part of CI; results in the design notes):

```
make drift-split
```

Take the logic through the stock OpenROAD flow on its own (the `flow` bench runs the same
script):

```
make flow
```

## Layout of the project

| Path | Contents |
|---|---|
| `spice/` | one subcircuit a block; `kalora_dac` is the top level |
| `rtl/` | `kalora_logic`, the input register and decoders |
| `benches/` | ngspice decks, the shared fixture and the static code check |
| `kalora/` | the production trim procedure, the INL and DNL calculation, the behavioural model with its block simulations, the mid-code, model, agreement and headroom benches, and waveform and flow-report measurements |
| `scripts/` | the array's netlist generator and layout script, synthesis, the netlist converter, the stock-flow script and the datasheet's plot script |
| `flow/` | configuration, SDC and hooks of the logic's OpenROAD flow |
| `signoff/` | the locked limits, the two configurations and the pending list |
| `sweeps/` | the range crossings outside CI |
| `doc/` | datasheet with its curves, design review, design notes and the layout picture |
| `tests/` | pytest cases, planted faults and the logic testbench |
