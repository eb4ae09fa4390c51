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
                                                             | TAP_OUT       | TRIM_LO, TRIM_HI
                                                             v               v  (taps 0 and 32)
 IBIAS 5 uA -->+-------------+  bias   +---------------------------------------------+
               | kalora_bias |-------->| kalora_buffer: pMOS folded cascode, class-AB |--> VOUT
               +-------------+         | output, cascode Miller, 63 unit trim pairs   |    50 pF || 20 kOhm
   TRIM[5:0] (VDDD) ------------------>| 6 x kalora_level_shifter, trim switches      |
                                       | grouped 1, 2, 4, 8, 16, 32 units by bit      |
                                       +---------------------------------------------+
```

Code k selects string tap k. The row is D[9:5] and the physical column is D[4:0] XOR
{5{D[5]}}, because odd rows of the folded string run right to left. Trim bit b swaps the
gates of its 2^b unit trim pairs between string taps 0 and 32.

`kalora_array` is drawn by `scripts/draw_array.py` (190 by 310.5 um, picture in
`doc/kalora_array.png`, made by `make png`), and every bench of the whole circuit
simulates its capacitance-only extraction beside the schematic buffer, bias, shifters and
logic.

## Results

All figures below are from one run of `.ci/run` (`signoff run signoff/kalora.toml`) on a
clean clone of commit 710f99c, on the schematic netlists of every block, since nothing is
drawn yet. Typical is tt, 3.3 V, 27 C. The worst case is taken over the four corners of the
locked limits (typical, slow_cold, slow_hot, fast_hot) and, where the row has samples, over
ten fixed-seed mismatch samples at typical.

| Figure | Limit | Typical | Worst | Where | Status |
|---|---|---|---|---|---|
| Code error at 17 test codes (function) | at most 1 LSB | 0.078 LSB | 0.149 LSB | fast_hot | met |
| Settling, rising steps (settle) | at most 2 us | 0.91 us | 1.09 us | slow_hot | met |
| Settling, falling steps (settle) | at most 2 us | 0.88 us | 1.06 us | slow_hot | met |
| Settling stretch goal | at most 1 us | 0.91 us | 1.09 us | slow_hot | missed (stretch) |
| Mid-code error after trim (midcode) | within 1.5 mV | -0.19 mV | 0.29 mV | fast_hot | met |
| Mid-code error after trim, mismatch | within 1.5 mV | | -0.26 mV | sample 7 | met |
| Trimmed error over -20 to 85 C and 3.0 to 3.6 V, mismatch | within 1.5 mV | -0.22 mV | 0.47 mV | sample 9 | met |
| Mid-code error before trim | reported | 0.34 mV | -4.04 to 6.28 mV | mismatch samples | reported |
| Trim span down and up (trim) | at least 16 mV | 16.72 mV | 16.71 mV | slow_cold | met |
| Largest trim step (trim) | at most 0.55 mV | 0.532 mV | 0.532 mV | slow_hot | met |
| Largest trim step, mismatch | at most 0.55 mV | | 0.605 mV | sample 5 | missed, pending |
| PSRR at DC (psrr) | at least 60 dB | 117 dB | 87 dB | fast_hot | met |
| PSRR at 100 kHz (psrr) | at least 30 dB | 42.2 dB | 40.2 dB | slow_hot | met |
| Analog supply current with load (supply) | at most 350 uA | 220 uA | | typical only | met |
| Reference current (supply) | at most 8 uA | 6.42 uA | 7.04 uA | fast_hot | met |
| Phase margin, codes 0, 512, 1023 (loop) | at least 60 deg | 75.5 deg | 74.9 deg | slow_cold | met |
| Gain margin (loop) | at least 10 dB | 21.8 dB | 21.4 dB | fast_hot | met |
| Level shifter into 100 fF (shifter) | at most 50 ns | 2.8 ns | 4.3 ns | slow_hot | met |
| Leakage reaching the tap at code 512, array alone (leakage) | reported | | -0.0017 nA | fast_hot | reported |
| Logic bench failures, codes checked, reset unknowns (logic) | 0, 1024, 0 | 0, 1024, 0 | | Icarus | met |

Two planted faults are patches under `tests/faults/` that `signoff run` applies to a copy
of the project: a column fold keyed to the wrong row bit, which the logic bench catches, and
a swapped gate pair on the largest trim group, which the trim bench catches.

Not built yet, and listed in `signoff/pending`: the behavioural model and its INL, DNL,
monotonicity and agreement rows, the logic's stock OpenROAD flow, the drawn and extracted
array, and the two planted faults that need them (one that moves a model figure, one in the
layout). The settle rows therefore still run on the schematic array. The largest trim step
over the mismatch samples is missed and listed too.

## Running it

The project needs the tools of the `chip` machine: ngspice 45, Yosys with `read_slang`,
Icarus Verilog, KLayout's Python module (`$PYTHON_EXE`), Magic and netgen, the IHP SG13G2
PDK under `$PDK_ROOT`, Python 3 with pytest, and `signoff`, the sign-off command that
judges every row of the specification and runs DRC, LVS and extraction of the drawn
array. Only the last line `SIGNOFF PASS` of `signoff run` is a sign-off; `SIGNOFF OPEN`
means that the items listed in `signoff/pending` are still open.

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
leave out (about two CPU hours, not part of CI; results in the design notes):

```
make crossings
```

## Layout of the project

| Path | Contents |
|---|---|
| `spice/` | one subcircuit a block; `kalora_dac` is the top level |
| `rtl/` | `kalora_logic`, the input register and decoders |
| `benches/` | ngspice decks, the shared fixture and the static code check |
| `kalora/` | the production trim procedure, the mid-code bench and waveform measurements |
| `scripts/` | the array's netlist generator and layout script, synthesis and the netlist converter |
| `signoff/` | the locked limits, the two configurations and the pending list |
| `sweeps/` | the range crossings outside CI |
| `doc/` | design review, design notes and the layout picture |
| `tests/` | pytest cases, planted faults and the logic testbench |
