Design notes
============

Failures met while the design was built, with their cause and fix. Figures name the
bench and corner that produced them.

String and switch matrix
------------------------

Mid-scale row changes settle slowly at the array
   A step from code 0 to 512 closes the 32 tap switches of row 16, and the string's
   mid-point (about 40 kOhm Thevenin) has to charge all 32 column buses and its own
   distributed capacitance of about 3 pF. With the string at about 290 kOhm this was far
   outside the settle budget. The string was lowered to about 160 kOhm (6.4 uA at
   typical, 7.1 uA at the fast corner and -20 C) and the bus wire estimate was set from
   an 8 by 9 um unit cell. TAP_OUT alone (0.2 pF load, rows switched with 3 ns edges)
   then settles to 0.5 mV in 712 ns at typical and 784 ns at slow_hot, with a time
   constant near 115 ns. A full-scale step from code 0 to 1023 settles in 34 ns at the
   array, because the taps near the ends see little resistance. The mid-scale figure is
   the one that limits the function bench's time per code, and the settle bench steps
   to code 512 for that reason.

Trim taps need their own pins
   TRIM_LO is electrically string tap 0, which is VREFL. A bare wire between two ports
   of one subcircuit can't be drawn or matched by LVS, so each trim line leaves the
   string through a small rppd (w=1u, l=1u). They carry no DC current and give both trim
   lines the same source impedance.

Analyses overwrite the bench's vectors
   Every ``op`` in a control loop opens a new plot, so vectors computed after one
   operating point were gone after the next. The leakage bench keeps its results in
   ``set`` variables.

Output buffer and bias
----------------------

Cascode gate of the pMOS mirrors too low
   The first VCP generator used a 1u/24u diode and put VCP at 0.24 V, which left the
   tail and its cascode in the triode region. A 1u/4u diode gives about 1.43 V and
   0.4 V of tail headroom at slow_cold.

Folded cascode at the edge of saturation
   The nMOS cascode drain sits one output-stage gate voltage above ground, and the top
   mirror's saturation voltage was too large under the shared VCP. The nMOS cascodes
   were widened to 20u/1u and the top mirror to 20u/2u.

Class-AB quiescent current too low
   The floating class-AB pair ran at a higher current density than the gate-level
   stacks it copies, so the output nMOS idled at about 22 uA. Doubling the floating
   devices brought the output stage to 75 to 110 uA.

PSRR at 100 kHz of 29 dB at slow_hot
   A 6 pF Miller capacitor on the pMOS cascode source follows VDDA and injects ripple
   into the integrating node. Moving all of it to the nMOS side gave 72 dB but cut the
   gain margin to 9 dB, with ringing in the step. The final split (10.6 pF to the nMOS
   side, 1.5 pF to the pMOS side) gives about 41 dB and a gain margin above 21 dB.

Trim bench stopped at its last check
   A control-language string variable was tested as a vector (``if lines_wrong``), so
   ngspice ended the run with an error after printing the figures. It is now tested as
   ``$lines_wrong``.

Trim bench too slow for CI
   Walking the 64 trim codes as 64 separate operating points of the whole array took
   7 to 8 minutes a corner. The trim pins are now driven from one swept code, and a DC
   sweep steps from each solution to the next.

Trim step too large under mismatch
   The trim bench over ten mismatch samples at typical gave a largest step of 0.536 to
   0.605 mV, four samples above 0.55 mV (``signoff sim signoff/kalora.toml trim --corner
   typical``). The worst step is a binary carry, where 32 unit pairs swap one way and 31
   others the other way, while a single unit's step has a sigma of only about 0.002 mV.
   A first attempt switched the pairs in thermometer order, decoded from TRIM[5:0] by two
   3-bit thermometer decoders and an AOI21 gate a unit. It gave the same nominal figures
   at typical and slow_cold, but it added 728 transistors to every whole-circuit bench,
   made the trim bench eight times slower, and its DC sweep of the codes stopped with
   "timestep too small" at slow_hot (code 23) and fast_hot (code 58). That version was
   withdrawn and the case stays open. Larger unit devices would need about 36 times the
   area to reach the limit at three sigma, so the next attempt is a thermometer decoder
   with fewer logic levels between the pins and the gate switches.

Level shifters and logic
------------------------

Two rows on at once
   With the shifter's output inverter on latch_n the line turned on in 0.66 ns but off
   in 3.6 ns, because turning off waited on the weak pull-up. Two rows and two columns
   were above 0.5 V for about 3.4 ns at every change, shorting taps. The output is now a
   two-stage buffer from latch_p, so the line turns off through the pull-down (0.7 ns)
   and on through the weak pull-up (2.8 ns). The overlap is zero in the transistor-level
   runs of the logic with all 64 shifters.

Synthesis check failed on every output
   Yosys's ``check -assert`` reported undriven outputs because the Liberty was not read
   and Yosys did not know which cell pins are outputs. The flow now reads it with
   ``read_liberty -lib`` before synthesis.

Reset test blind to an unreset register
   An indexed-write decoder turned an unknown code into all-zero outputs, so the Icarus
   reset test could not see an X. The decoders are shift-based now (the same gates), and
   the testbench drives RST_N from X to 0 at time 0 so that the asynchronous clear fires.

Logic netlist ignored by multi-corner runs
   The synthesised netlist was first given to signoff as a built ``netlist``. A
   single-corner ``signoff sim`` ran, but any run over several corners stopped with
   "schematic of kalora_logic: there is no file spice/kalora_logic.spice", because the
   check of fixed supplies reads every cell's ports from its schematic. The build now
   writes the netlist without its own include of the kit's cells, and the configuration
   names it as the logic's schematic, so signoff adds the kit cells itself.

Whole circuit
-------------

Row lines stuck high in the whole circuit
   In the first whole-circuit run every level shifter's 1.2 V inverter stopped pulling
   up, so ROW0 stayed on after code 512 was clocked in and the static check failed. The
   shifters were fine on their own. The expanded netlist showed the inverter's source on
   a node called ``{vddd}``: when an instance line is long and carries a node named like
   a parameter (here the corner parameter ``vddd``) late in its node list, ngspice turns
   that node into a parameter reference. Supply ports now come first in
   ``kalora_shifter_row``, and the fixture's logic rail is the node ``logic_supply``.

Runs outside CI
---------------

The crossings that CI does not cover were run by hand once. The function bench at sf
with VDDA 3.6 V and VDDD 1.08 V (``signoff sim`` on a configuration under ``build/`` that
adds the two corners) gave 0.073 LSB at -20 C and 0.096 LSB at 85 C. The level shifter
alone was run at sf, ss, fs and ff at both temperature ends with the supplies of the
review's worst case and flipped within 3.8 ns everywhere. The other blocks' crossings
(sf and fs, fast at -20 C, fast and hot at 3.0 V) have not been run yet.

CI time
-------

The first whole-circuit transient took 4.5 minutes for 4 us. Almost all of it was device
evaluation of about 3500 PSP transistors, over 24,000 equations. KLU as the linear solver
and a time step of 10 to 20 ns where the figure allows it brought a whole CI run to about
26 minutes on 8 cores (``.ci/run``, spec check 1372 s, faults 194 s). The mid-code bench
is the largest part, about 8 minutes a sample, because each of its measurements is a
short transient of the whole DAC clocked in from reset.
