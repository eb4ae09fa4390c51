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
