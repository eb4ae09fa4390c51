Kalora datasheet
================

Kalora is a 10-bit folded resistor-string DAC with a trimmed class-AB output buffer, a
hard macro on IHP SG13G2. It drives 0.250 V to 1.273 V in 1 mV steps into 50 pF in
parallel with 20 kOhm, for the LED drive and ambient-cancellation loop of a PPG front end.
The string is 1024 rppd units between VREFL and VREFH, folded into 32 rows of 32, and
code k connects string tap k to the buffer through one tap switch and one column switch.
The buffer is a pMOS folded cascode with a class-AB output, compensated by a cascode
Miller capacitor. Its offset is trimmed at mid-code by an auxiliary input pair, whose
gates sit on two nodes of a trim DAC: a string of 63 equal rppd units between string taps
0 and 32, tapped by a binary pass tree.

The code is loaded from D[9:0] on the rising edge of CLK and cleared to code 0 while
RST_N is low. Row D[9:5] and column D[4:0] are decoded on VDDD and lifted to VDDA by 64
level shifters. Odd rows of the string run right to left, so the logic inverts the
column there (D[4:0] XOR D[5]). TRIM[5:0] are static VDDD pins, lifted to VDDA by six
static trim shifters, and trim code k puts tap k of the trim string on the auxiliary
pair's TRIM_SEL gate. Its other gate, TRIM_MID, sits at the string's midpoint.

Block diagram
-------------

::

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

Pins
----

The pins are those of the top-level subcircuit ``kalora_dac``, in its order.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 60

   * - Pin
     - Direction
     - Domain
     - Function
   * - VDDA
     - supply
     - 3.0 to 3.6 V
     - Analog supply of the buffer, bias, trim DAC, level shifters and switch gates
   * - VDDD
     - supply
     - 1.08 to 1.32 V
     - Logic supply of the register, decoders and the shifters' inputs
   * - VSS
     - supply
     - 0 V
     - Common ground and substrate
   * - VREFH
     - input
     - 1.274 V
     - Top of the string
   * - VREFL
     - input
     - 0.250 V
     - Bottom of the string, string tap 0
   * - IBIAS
     - input
     - VDDA
     - Bias current of 5 uA into the pin, sunk by the bias block
   * - CLK
     - input
     - VDDD
     - Loads D[9:0] on its rising edge
   * - RST_N
     - input
     - VDDD
     - Asynchronous clear to code 0, active low
   * - D0 to D9
     - input
     - VDDD
     - Code, D9 the most significant bit
   * - TRIM0 to TRIM5
     - input
     - VDDD
     - Static offset trim code, TRIM5 the most significant bit. Each pin drives one hv
       nMOS gate of a static trim shifter and draws no DC current.
   * - VOUT
     - output
     - VDDA
     - Buffered output, 0.250 V plus 1 mV a code

Operating conditions
--------------------

Kalora works from VDDA 3.0 to 3.6 V and VDDD 1.08 to 1.32 V at a junction temperature
of -20 to 85 C. The references come from the chip's reference buffers, the load is
50 pF in parallel with 20 kOhm, and the logic closes timing at 50 MHz (Design notes,
section "Logic through the stock flow"). The characteristics are given at the four
corners of the specification:

.. list-table::
   :header-rows: 1
   :widths: 20 14 14 14 14 24

   * - Corner
     - Devices
     - VDDA
     - VDDD
     - Temperature
     - Resistors, capacitors, bipolars
   * - typical
     - tt
     - 3.3 V
     - 1.2 V
     - 27 C
     - typical
   * - slow_cold
     - ss
     - 3.0 V
     - 1.08 V
     - -20 C
     - wcs
   * - slow_hot
     - ss
     - 3.0 V
     - 1.08 V
     - 85 C
     - wcs
   * - fast_hot
     - ff
     - 3.6 V
     - 1.32 V
     - 85 C
     - bcs

Mismatch samples are drawn with fixed seeds at the typical corner.

Until both rails are within their ranges and RST_N has cleared the register, the row and
column level shifters can hold any lines on, so VOUT and the reference current are not
defined. Holding RST_N low does not hold code 0 while the rails ramp.

Electrical characteristics
--------------------------

Every row below is a row of the specification, run by ``signoff``. Min and max are taken
over the corners and samples named in the conditions. Typ is the value at the typical
corner, or the median of the samples for a row that runs on mismatch samples alone. The
status is signoff's verdict on the row in that run. A goal is a stretch goal and gates
nothing, a reported row has no limit, and a missed row stays on the project's pending
list until it is met.

The source says which netlist gave the figure. In every extracted row the array is the
capacitance-only extraction of the drawn layout, while the buffer, bias, level shifters
and logic are schematics. Schematic rows simulate the buffer and bias, the level shifter
or the logic without the array. Model rows come from the behavioural model, which is fed
by block simulations of the extracted array and the schematic buffer at the corner and
sample. Routed rows are read from the logic's routed block in the stock OpenROAD flow.

.. include:: characteristics.inc.rst

Offset trim
-----------

The trim is done once per part at 27 C and VDDA 3.3 V, with code 512 loaded and VOUT
measured against its ideal level of 0.762 V. The output rises with the trim code by
about 0.53 mV a code, and code 32 sits near the middle of the range. The production
procedure is:

1. Search the six bits by binary search, most significant bit first. A bit is kept when
   VOUT at the trial code still lies at or below 0.762 V.
2. Measure the code found and the next code up, and keep whichever lies nearer to
   0.762 V. This leaves at most half a step of residual error.
3. Measure the chosen code again. The trim fails if the two readings differ by more than
   50 uV, or if the result lies more than 0.325 mV from 0.762 V (half of the 0.55 mV
   largest step, plus 50 uV).

At the ends of the range there is no neighbour to compare. If code 0 already lies above
the target, or code 63 still lies below it, by more than 0.325 mV, the offset is beyond
the trim range and the part fails.

The trim DAC's string runs from string tap 0 to tap 32, 32 mV, so each of its 63 units
is about 0.508 mV. TRIM_MID splits unit 32 in two, so a buffer with no offset of its own
lies midway between codes 31 and 32, and the nominal part keeps half a step, about
0.25 mV, after trim. The auxiliary pair has 126 units a side against the main pair's
120, so a code moves VOUT by 126/120 of a string unit, about 0.533 mV. Both pairs are
built from the same unit at the same current, so they compress alike and the step holds
over temperature and process. Every step is one poly unit, so the walk over the 64 codes
is monotonic by construction and the steps match to about 0.3 % of a unit under
mismatch. A 10 pF capacitor across TRIM_SEL and TRIM_MID keeps the fold nodes' swing in
a slew from kicking the two gates apart and filters the trim string's noise. After a
change of the trim code VOUT takes tens of microseconds to settle, longest for a falling
code, because the filter recovers through about 1 MOhm of the trim string, a time
constant near 10 us. The trim procedure must wait that long before each reading.

The mid-code rows check this procedure on each corner and sample. The search runs on
operating points of a deck with the bias, buffer, trim DAC and array, at 27 C and 3.3 V. The
chosen code is then clocked into the whole DAC from reset at the corner, and the error
at code 512 is read from the settled transient. The whole circuit starts from its
operating point at the chosen code, as a trimmed part powers up, and the search decks'
output at that code must agree with it within 0.1 mV, so that both hold one sample. The
untrimmed error is read on the search decks. At the typical corner the trimmed part
is also measured at -20 C, 85 C, 3.0 V and 3.6 V, which gives the drift row over the
mismatch samples.

Curves
------

.. figure:: kalora_linearity.png
   :width: 100%

   INL and DNL at 85 C from the model at each corner, with the envelope of ten mismatch samples, from |run|.

.. figure:: kalora_settling.png
   :width: 100%

   VOUT at slow_hot on the extracted array and each step's error against the 0.5 mV band, from |run|.

.. figure:: kalora_loop.png
   :width: 100%

   Buffer loop gain and phase at codes 0, 512 and 1023 at each corner, from |run|.

.. figure:: kalora_trim.png
   :width: 100%

   Mid-code output and its steps over the 64 trim codes at each corner and mismatch sample, from |run|.

Layout
------

The array is 190 by 310.5 um. Rows come in pairs around a switch channel, where one
two-gate nMOS a column serves both rows, and the substrate ties run between the pairs.

.. figure:: kalora_array.png
   :width: 60%

   Layout of kalora_array, drawn by its layout script.
