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

The offset trim is now the resistive trim DAC, and the table below still holds the
figures of the circuit before it (the unit trim pairs), from the run named next. The
figures of the trim DAC known so far come from the runs named beside them. The largest
of the 63 trim steps is 0.5316 to 0.5318 mV at the four corners and 0.526 to 0.536 mV
over the ten samples at typical (trim bench runs of ed2d682 and 6f9119f), against
0.639 mV for the unit pairs, so every step that was walked lies inside 0.55 mV. The
Gray walk still falls back to gmin stepping at one step at slow_cold and on some
samples, and the bench voids such a run, so the trim rows there are in
`signoff/pending`. The mid-code error after trim is 0.245 mV at typical (0.242 to
0.245 mV over the corners, and -0.265 to 0.254 mV over the six samples that finished,
in the clean-clone CI run of 66de5e5), the headroom margin 127.3 to 135.6 mV with the class-AB
balances within 10 mV, the loop gain 95.98 dB at its lowest (slow_hot), settling 0.49
to 0.75 us, PSRR at 100 kHz 41.9 dB and the supply current 259.6 uA at typical (runs
of the buffer's helper branch, 069062d). The output noise at code 512 is about 226
nV/rtHz at 1 kHz and 87 nV/rtHz at 10 kHz at trim code 32, with the trim string 1.1 and
7.3 % of the noise power, and 261 and 137 nV/rtHz at trim code 0, where the trim string
is 26 and 64 % of it (`.noise` estimate of the noise bench at typical on 972aa18). The
design notes give each failure met on the way.

The figures below are from one run of `.ci/run` on a clean clone of commit 52a9d10 with an
empty HOME (21 minutes on 8 cores, 131.2 CPU minutes, user plus sys), and the datasheet's
table and curves are drawn from the same run. The run on a clean clone of 035df0c (a shared
reader of printed vectors, no circuit or bench change) gave the same `spec/values.csv` in
21.6 minutes and 135.3 CPU minutes. Typical is tt, 3.3 V, 27 C. The worst
case is taken over the four corners of the locked limits (typical, slow_cold, slow_hot,
fast_hot) and, where the row has samples, over ten fixed-seed mismatch samples at
typical (and at slow_hot and fast_hot for the hot-corner INL). `kalora_array` is the
capacitance-only extraction of the drawn layout in every
row; the buffer, bias, shifters and logic are schematics. The model's rows come from
`kalora/model.py`, fed by block simulations of the extracted array and the schematic
buffer at the same corner and sample, and its INL is taken at 85 C against the line
through the two references, after the trim at 27 C and 3.3 V. The datasheet
(`doc/datasheet.rst`) gives the same run as minimum, typical and maximum, with its curves.

| Figure | Limit | Typical | Worst | Where | Status |
|---|---|---|---|---|---|
| Code error at 17 test codes (function) | at most 1 LSB | 0.069 LSB | 0.075 LSB | fast_hot | met |
| Settling, rising steps (settle) | at most 2 us | 0.51 us | 0.70 us | slow_hot | met |
| Settling, falling steps (settle) | at most 2 us | 0.62 us | 0.76 us | slow_hot | met |
| Settling stretch goal, rising and falling | at most 1 us | 0.62 us | 0.76 us | slow_hot | met (stretch) |
| Mid-code error after trim (midcode) | within 1.5 mV | 0.27 mV | -0.27 mV | fast_hot | met |
| Mid-code error after trim, mismatch | within 1.5 mV | | -0.25 mV | sample 3 | met |
| Trimmed error over -20 to 85 C and 3.0 to 3.6 V, mismatch | within 1.5 mV | 0.27 mV | 0.35 mV | sample 2 | met |
| Mid-code error before trim | reported | 0.27 mV | -3.56 to 3.41 mV | mismatch samples | reported |
| Block decks against whole circuit, untrimmed | within 0.1 mV | 0.0000 mV | 0.0000 mV | every corner and sample | met |
| Trim span down and up (trim) | at least 16 mV | 16.72 mV | 16.71 mV | slow_cold | met |
| Largest trim step (trim) | at most 0.55 mV | 0.532 mV | 0.532 mV | slow_hot | met |
| Largest trim step, mismatch | at most 0.55 mV | | 0.639 mV | sample 10 | missed, pending |
| PSRR at DC (psrr) | at least 60 dB | 125.9 dB (1) | 125.2 dB | slow_cold | met |
| PSRR at 100 kHz (psrr) | at least 30 dB | 42.2 dB | 40.2 dB | slow_hot | met |
| Analog supply current with load (supply) | at most 350 uA | 222.9 uA | | typical only | met |
| Reference current (supply) | at most 8 uA | 6.42 uA | 7.04 uA | fast_hot | met |
| Phase margin, codes 0, 512, 1023 (loop) | at least 60 deg | 78.5 deg | 78.0 deg | slow_cold | met |
| Gain margin (loop) | at least 10 dB | 19.6 dB | 18.6 dB | fast_hot | met |
| DC loop gain, codes 0, 512, 1023 (loop) | at least 90 dB | 98.4 dB | 97.1 dB | slow_hot | met |
| Smallest margin over saturation, buffer and bias, codes 0, 512, 1023 (headroom) | at least 100 mV | 137.0 mV (`xn_nref_bot`) | 135.0 mV (`xn_abp_src`) | slow_cold | met |
| Class-AB replica against output side, low_a to gate_n, code 512 (headroom) | within 20 mV | -1.2 mV | 18.1 mV | slow_hot | met |
| Class-AB replica against output side, high_a to gate_p, code 512 (headroom) | within 20 mV | -1.3 mV | 19.1 mV | slow_hot | met |
| Fold node difference, codes 0, 512, 1023 (headroom) | within 2 mV | -0.21 mV | 0.35 mV | slow_hot | met |
| Level shifter into 100 fF (shifter) | at most 50 ns | 2.8 ns | 4.3 ns | slow_hot | met |
| Logic bench failures, codes checked, reset unknowns (logic) | 0, 1024, 0 | 0, 1024, 0 | | Icarus | met |
| INL at 85 C, model (model) | at most 1 LSB | 0.332 LSB | 0.340 LSB | fast_hot | met |
| INL at 85 C, model, mismatch | at most 1 LSB | | 0.397 LSB | sample 2 | met |
| INL at 85 C, model, mismatch at slow_hot and fast_hot | at most 1 LSB | | 0.416 LSB | fast_hot, sample 2 | met |
| INL at 85 C at the slow corner, model (stretch) | at most 0.5 LSB | | 0.325 LSB | slow_hot | met (stretch) |
| Drift of the trimmed offset, 27 C and 3.3 V to the corner, model, no mismatch | within 0.1 mV | -0.0028 mV | -0.0031 mV | fast_hot | met |
| DNL, model, mismatch | at most 0.5 LSB | | 0.011 LSB | sample 6 | met |
| Monotonic, model, mismatch | 1 | | 1 | all ten samples | met |
| Model against one deck of the extracted array, bias and buffer, 33 codes (agree) | within 0.3 mV | 0.000002 mV | 0.000004 mV | 85 C | met |
| Model settling, full scale rising, beside the settle bench (2) | reported | 0.75 us (0.51) | 0.84 us (0.70) | slow_hot | reported |
| Model settling, 0 to 512 rising, beside the settle bench (2) | reported | 0.57 us (0.43) | 0.64 us (0.53) | slow_hot | reported |
| Logic through the stock flow: setup slack, hold slack (flow) | at least 0 ns | 8.01 ns, 0.099 ns | | worst of slow and fast | met |
| Logic through the stock flow: route violations (flow) | 0 | 0 | | | met |
| Array alone: TAP_OUT against VREFL + k LSB, 33 codes (array_taps) | at most 100 uV | 6.4 uV | 7.0 uV | fast_hot | met |
| Array alone: leakage reaching the tap at code 512 | reported | | -0.0017 nA | fast_hot | reported |
| Array DRC, LVS and extraction (`signoff/array.toml`) | zero errors, match | | | | SIGNOFF PASS |

(1) VOUT moves by 0.13 to 0.17 uV for the 0.3 V supply step at the four corners, below
ngspice's default vntol of 1 uV, so the DC figures bound the simulation's tolerance rather
than measure a ratio; each lies far above the 60 dB limit.
(2) The model runs at 85 C and the settle bench at 27 C at typical; both run at 85 C at
slow_hot. The settle bench's figure is in brackets.

Against the previous landing (74f8526; figures of the CI run of a7120aa, whose circuit it
shares) the buffer and bias were re-biased for headroom: the smallest margin over
saturation went from -103.4 mV (the nMOS cascode `xn_casc_a` at fast_hot, in triode) to
135.0 mV, the loop gain at fast_hot from 77.1 to 102.6 dB in the model bench (98.7 dB,
the loop bench's lowest over three codes), and the trimmed offset's drift
without mismatch from +0.187, +0.082 and +0.424 mV (typical at 85 C, slow_hot, fast_hot)
to -0.003 mV at each. The largest INL over the ten samples at fast_hot, run outside CI
then, went from 1.10 to 0.416 LSB. The INL without mismatch rose at typical and slow_hot
(0.103 and 0.210 LSB before), because the drift had cancelled most of the trim's half
step there: code c sets c unit trim pairs one way and 63 - c the other, so the nominal part
lies midway between codes 31 and 32 and keeps 0.265 mV after trim. The largest trim step
under mismatch grew from 0.596 to 0.639 mV, since the trim tail units now run at half
their former overdrive. Settling at slow_hot went from 0.74 to 0.70 us rising and stayed
at 0.76 us falling, phase margin went from 77.6 to 78.0 degrees and gain
margin from 19.0 to 18.6 dB at their worst, PSRR at 100 kHz stayed at 40.2 dB, and the
supply current rose from 219.7 to 222.9 uA. The design notes give the headroom table
before and after, the drift split and the crossings.

The model's settling is the buffer's slewing and linear settling, fitted from a step of
the buffer alone, and the tap node as a pole of its own, (R_th(k) + R_sw)(C_array + C_in),
with an overshoot per unit of the input pair's gate area fitted from block steps. The
design notes give each INL term at codes 0, 512 and 1023 and the model's settling beside
the settle bench.

Planted faults, each a patch under `tests/faults/` that `signoff run` applies to a copy:
a column fold keyed to the wrong row bit (caught by the logic bench), a swapped gate pair
the two branches of the trim tree's top pass swapped (aimed at `trim_step`), the upper half of the string drawn
0.8 % long (caught by the model's `inl_hot`, 1.91 to 1.93 LSB), and one row pair of
string units drawn 0.8 % long, which LVS passes and the array's tap row catches (about
230 uV).

Open, and listed in `signoff/pending`: the trim walk's fall-backs, with the trim step,
both spans and the trim step under mismatch in the runs that they void (the fifth
recorded trim attempt); the mid-code rows under mismatch, where four samples give no
value; and power sequencing (a VDDD detector), which the design review
found and the specification does not cover. A run of `.ci/run` took 131.2 CPU minutes on 52a9d10,
within the 180 that the project allows a run. Most of it is whole-circuit transients
(about 4,000 PSP and r3_cmc devices and 19,000 extracted capacitors, their time points
mostly at clock and data edges) and the mid-code bench's 14 runs. Outside CI, `make
crossings` runs six benches at the eight range crossings and `make drift-split` splits
the drift over the mismatch samples; the design notes give both runs.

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
