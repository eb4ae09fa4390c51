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
                         TRIM[5:0] --->|                                              |
                           (VDDA)      +---------------------------------------------+
```

Code k selects string tap k. The row is D[9:5] and the physical column is D[4:0] XOR
{5{D[5]}}, because odd rows of the folded string run right to left.

## Results

RESULTS_TABLE

## Running it

The project needs the tools of the `chip` machine: ngspice 45, Yosys with `read_slang`,
Icarus Verilog, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 with pytest, and `signoff`,
the sign-off command that judges every row of the specification. Only the last line
`SIGNOFF PASS` of `signoff run` is a sign-off; `SIGNOFF OPEN` means that the items listed
in `signoff/pending` are still open.

Build the logic netlist and run the whole DAC at the typical corner, printing its figures:

```
make dac
```

Run the tests (pytest on the product code, then `signoff run signoff/kalora.toml` over all
corners and the mismatch samples):

```
make test
```

## Layout of the project

| Path | Contents |
|---|---|
| `spice/` | one subcircuit a block; `kalora_dac` is the top level |
| `rtl/` | `kalora_logic`, the input register and decoders |
| `benches/` | ngspice decks, the shared fixture and the static code check |
| `kalora/` | the production trim procedure, the mid-code bench and waveform measurements |
| `scripts/` | the array generator, synthesis and the netlist converter |
| `signoff/` | the locked limits, the configuration and the pending list |
| `doc/` | design review and design notes |
| `tests/` | pytest cases and the logic testbench |
