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

PSRR at 100 kHz read with the DC level leaking in
   The psrr bench correlates VOUT and VDDA with a 100 kHz sine and cosine over one
   period. Where both ends of the window fell on grid points, rounding decided whether
   the window held one sample too many, and that sample leaked the DC level into the
   correlation: 2 x 0.762 V / 1000 is about 1.5 mV at a 10 ns grid, against a VOUT ripple
   of about 1 mV. The window from 17 to 27 us happened to give 42.03 dB at typical; moved
   to 8 to 18 us it gave 39.80 dB and, with the other end rounded the other way, 31.55 dB.
   The earlier failure of a 50 ns step, which "spoiled the 100 kHz correlation", was the
   same leak, five times larger at 200 samples a period. The window's ends now lie between
   grid points and each level's mean over the window is taken off first. At typical the
   bench then gives 42.034 dB at a 10 ns step and 42.031 dB at 50 ns (ngspice runs of the
   bench's deck by hand), and the 50 ns step takes 79 CPU seconds against 186.

Trim bench stopped at its last check
   A control-language string variable was tested as a vector (``if lines_wrong``), so
   ngspice ended the run with an error after printing the figures. It is now tested as
   ``$lines_wrong``.

Trim bench too slow for CI
   Walking the 64 trim codes as 64 separate operating points of the whole array took
   7 to 8 minutes a corner. The trim pins are now driven from one swept code, and a DC
   sweep steps from each solution to the next.

Trim sweep fell back to gmin stepping at every code at slow_cold
   With the trim pins set by ``floor()`` of the swept code, each code moved one or more
   pins by the whole of VDDD in one sweep point. At slow_cold Newton failed at 62 of the
   64 codes on the extracted array and each point fell back to gmin stepping, about
   630 CPU seconds a run (``signoff sim signoff/kalora.toml trim --corner slow_cold``).
   A sweep over codes 0 to 0.4 in tenths fell back only at its first point, so the pin
   steps, not the array, were the cause.

   First fix: the pins that change between code n and n+1 ramped with the fraction of
   the code, on half-code points. slow_cold then fell back twice (the operating point and
   the first point) and took 75 CPU seconds, with every printed figure unchanged
   (largest step 0.53188 mV, spans 16.714 mV). In the run of ``.ci/run`` on a clean
   clone of bec244d the mismatch samples still fell back at 3 to 43 points (sample 3:
   43 points, about 440 s) and fast_hot at 20, 2877 CPU seconds for the trim bench's 14
   runs. Holding the changing pins three quarters of the way at the half-code point
   (d16ccab) helped some samples and hurt others (2 to 43 points, 3749 s in its CI run).
   Quarter-code points, ``pivrel`` of 1e-6 and 1e-8 and ``itl2`` of 400 did not remove
   the fall-backs.

   Second fix: the sweep walks the codes in Gray order, so that only one pin changes from
   one index to the next, still ramped on half-index points, and the bench puts the
   outputs back in code order. ngspice runs of the 14 decks of that CI run by hand,
   eight at a time, gave 2 fall-backs at typical, slow_cold and slow_hot, 8 at fast_hot
   and 3 to 26 in the samples (101 in all), 1780 CPU seconds in all. With the pin held
   three quarters of the way the Gray walk took 1941 s. In the run of ``.ci/run`` on
   f8cd567 the samples fell back at 2 to 27 points (106 in all), and all 63 steps at
   typical and fast_hot equal those of the binary walk. The fall-backs in the samples
   were not understood then: their number changed from sample to sample with no pattern
   in the codes.

   Cause and third fix: the trim level shifters' mismatch, and a half-index point that
   lies just beyond a shifter's flip. Runs by hand of the decks of the ``.ci/run`` of
   81ac42c (ngspice alone on each, four to eight at a time): sample 3 fell back at 25
   points (314 CPU s). The same deck with ``mm_ok=0`` on every device of
   ``kalora_level_shifter``, which keeps every other device's random draw, walked with
   no fall-back (85 s); the same switch on the array, on the trim switches and pairs, or
   on the buffer and bias left 6, 14 or more, and 7. Sweeps of single indices put the
   fall-backs on the half-index points of bit 0's falling steps (indices 2 to 3 and 6 to
   7), and a 0.05 V walk of that pin showed its shifter flipping between 0.60 and 0.66 V
   both ways, so the half-way point (0.6 V) lay just beyond the flip on the way down and
   just before it on the way up. A shifter alone flips at 0.632 V rising and 0.598 V
   falling at typical, 0.643 and 0.533 V at slow_cold, 0.608 and 0.533 V at slow_hot and
   0.667 and 0.662 V at fast_hot, against half of VDDD at 0.60, 0.54, 0.54 and 0.66 V,
   so mismatch moves some flips across the half-way point. The changing pin now stands
   part of the way to its new level on the half-index point (the stone), by the runs
   below (fall-backs a run; "or more": stopped before the end):

   ===================  =======  ==========  ========  ==========  =========================
   stone (rise / fall)  typical  slow_cold   slow_hot  fast_hot    ten samples
   ===================  =======  ==========  ========  ==========  =========================
   0.5 / 0.5 (before)   0        0           0         6           86 (CI run)
   0.4 / 0.4            0        32          0         31          14
   0.47 / 0.47          0        0           0         8 or more   s2 3, s3 6, s8 6, or more
   0.5 / 0.4            0        0           not run   12 or more  s3 0, s10 2, s8 9 or more
   0.45 / 0.4           0        11 or more  0         13 or more  s2 1, s7 2, s8 4, s9 1
   ===================  =======  ==========  ========  ==========  =========================

   The stone is 0.4 of the way at VDDD 1.2 V, where the samples run, and half-way at
   1.08 and 1.32 V. The figures are read at whole indices, where the stone plays no
   part: in every run above that reached its end, all 63 steps equal those of the CI run
   within 0.000001 mV, the last printed digit. The ten samples took 32 to 106 CPU s each
   (608 s in all; sample 3 had taken 314 s). Options tried first on sample 3, with the
   stone half-way, did not remove the fall-backs: ``rshunt`` 1e9 (17, and the output
   moved by 30 mV), ``abstol`` 1e-10 (25), ``vntol`` 1e-5 (27), ``itl2`` 200, 20 and 10
   (18, 25, and 20 or more), ``gminfactor`` 100 (25).

Control loops over every saved node
   The trim bench's control loops (the line check, putting the walk back in code order,
   the steps) took 24 s of a 95 s run at typical, because the DC plot held every node
   of the deck; with ``save v(out) v(code)`` before the sweep they took under 1 s and the
   run 69 s with the same figures. The loop that put the walk back in code order then
   derived each index's Gray code again in the control language, a second copy of the
   pin sources' ``gray_bit``; it now reads the code from the six pin sources at each whole
   index (saved with VOUT and the logic supply) and fails unless every pin sits at 0 or
   VDDD there and every code is walked once. All 63 steps of typical and the ten samples
   equal those of the run of d932735, and a copy with two pins on one Gray bit stopped
   with "64 trim pins off their rail or codes not walked once" (ngspice by hand). The array-taps bench's 34 operating points each
   opened a plot of every node, and its operating points grew from 2.4 to 3.9 s over the
   run; with a ``save`` of the nine vectors that it reads the run took 77 instead of 113
   CPU s at typical, with the same figures. The mid-code search deck saves VOUT alone
   (4 operating points: 26.8 instead of 28.2 s).

Trim step too large under mismatch
   The trim bench over ten mismatch samples at typical gave a largest step of 0.536 to
   0.605 mV, four samples above 0.55 mV (``signoff sim signoff/kalora.toml trim --corner
   typical``). The worst step is a binary carry, where 32 unit pairs swap one way and 31
   others the other way, while a single unit's step has a sigma of only about 0.002 mV.
   A first attempt switched the pairs in thermometer order, decoded from TRIM[5:0] by two
   3-bit thermometer decoders and an AOI21 gate a unit. Its DC sweep of the codes stopped
   with "timestep too small" at slow_hot (code 23) and fast_hot (code 58), and it was
   withdrawn.

   The second attempt was a decoder of its own (``kalora_trim_decoder``): 3-bit
   thermometer pre-decoders of the high and low bit groups and one gate a line, whose
   true and complement outputs drove the four gate switches of its unit (754
   transistors), behind the six trim level shifters. Every step swapped exactly one unit
   pair. On the schematic array the largest step at the four corners was 0.5318 to
   0.5319 mV, and samples 1 to 4, 9 and 10 gave 0.5368 to 0.5380 mV, but the DC walk of
   samples 5 to 8 stopped after 20, 2, 16 and 18 of 64 codes. In the run of ``.ci/run`` on
   a clean clone of 5a89bbc, with the extracted array, the trim walk also stopped at
   slow_cold, the mid-code search's operating points failed at fast_hot and on three
   samples ("Transient op failed, timestep too small"), so the locked trim and mid-code
   rows had no figure, and the run took 432 CPU minutes. The decoder was withdrawn and
   the binary-grouped switching is back, with the trim pins on VDDD through the six
   shifters. The row stays open after two thermometer attempts. A third attempt needs a
   decoder whose switching ngspice can follow on a DC walk with the buffer attached,
   since the decoder and shifters alone walked all 64 codes.

Thermometer trim behind static trim shifters (fourth attempt, withdrawn)
   In this attempt the six trim pins went through ``kalora_trim_shifter`` cells, each an hv nMOS
   (0.3u/2u) on the pin against one trim tail unit and its cascode, with an inverter on
   VDDA, and ``kalora_trim_decoder`` turns the six bits into 63 thermometer lines
   (two 3-bit predecoders, then line 8a+b = line 8(a+1) or line 8a and low b) and
   switches the gates of each unit pair by its own line (754 transistors), and the
   buffer lost its VDDD port. The trim bench walked the 64 codes in Gray order at whole
   codes only, checked fresh operating points at codes 0, 31, 32 and 63 and counted the
   solver's fall-backs in its log. The shifters and the decoder alone behaved as planned
   (a bench of the six shifters, run with ``signoff sim`` at the four corners and at the
   crossing sf, 3.6 V, 1.08 V of ``sweeps/crossings.toml``):

   ======================  =================  =====================  ===========
   Corner                  Output off its     Six shifters, pins     Fall-backs
                           rails (mV)         high (uA)
   ======================  =================  =====================  ===========
   typical                 0.0000008          1.5002                 0
   slow_cold               0.00000003         1.4999                 0
   slow_hot                0.000006           1.4999                 0
   fast_hot                0.00009            1.4994                 0
   sf, 3.6 V, 1.08 V, 85   0.00005            1.5002                 0
   sf, 3.6 V, 1.08 V, -20  0.000008           1.5002                 1
   ======================  =================  =====================  ===========

   That bench sweeps all six pins together in steps of VDDD/50 with ``itl2`` of 300,
   because Newton needs more than 50 iterations near a shifter's flip. The static
   current is one trim tail unit a shifter, and every output sits on its rail.

   With the buffer and the array attached, the trim bench's walk does not hold. Newton
   fails at many whole-code steps of the Gray walk, and in most runs a step then fails
   gmin stepping, source stepping and the transient operating point as well ("trouble
   with node ibias"), so the walk stops and no figure is printed. On the run of the
   code of this change on e763905, typical and samples 1 to 9 stopped (``signoff sim
   signoff/kalora.toml trim --corner typical --samples 10``, 4005 CPU seconds), sample 1
   at the third code, and sample 10 was ended by hand after 15 fall-backs. The bench's
   bias now comes through the same 100 MOhm shunt as the fixture's, without which the
   first fall-back at typical already failed at code 1. Fresh operating points are not
   safe either: of the 64 codes at typical, 62 converged by gmin stepping alone, and codes 14 and 16 failed every
   fall-back (a deck of the trim bench's circuit with one ``op`` a code, 1424 CPU
   seconds, 22 s an operating point). By-hand runs without the array (taps from
   sources) narrowed it down. The shifters and decoder alone walk all 64 codes with no
   fall-back once ``itl2`` is 200, but the same walk with the unit pairs on the decoder
   falls back at 11 to 20 codes with ``itl2`` of 50, 120 or 200. A 1 GOhm shunt on
   every pair gate, ``rshunt`` of 1e10 or 1e12, a resistor in place of the shifters'
   pull-up, and spice3 gmin stepping (which fails the first operating point) did not
   help. A larger ``itl2`` also makes the first point's dynamic gmin stepping fail
   (300 on the full deck). The walk's failures come with the 63 separately switched
   pair gates. We think their Newton excursions reach the bias through the pairs'
   tails, where the solver reports its trouble, but this was not shown. The
   row ``trim_step_mismatch`` therefore has no new figure, and the binary-grouped
   figure stays in ``signoff/pending``.

   The mid-code bench at typical fails in the same way on the buffer block deck alone:
   the search chose code 31, and the operating point at code 31, 85 C and 3.3 V fell
   back to a transient one (``signoff sim signoff/kalora.toml midcode --corner
   typical``). The whole-circuit benches run with the decoder. At typical the
   function bench gave 0.0787 LSB in 557 CPU seconds against 436 s on e763905, and
   psrr and supply gave 117.5 dB, 41.93 dB and 219.96 uA (42.03 dB and 219.71 uA on
   e763905) with the 63 thermometer lines in their static check, 223 CPU seconds for
   both against 180 s.

   The change was withdrawn, because the locked trim and mid-code rows would have had no
   figure, and the binary-grouped trim behind the six latching shifters, with its Gray
   walk and stone, is back. What stays open is a trim walk and fresh operating points
   that converge with 63 separately switched pairs on the buffer. Only the runs above
   were made: the 64 fresh operating points were not run at the other three corners or
   on the samples, and the trim bench not at the other corners.

Decoder nets clashed with ports (withdrawn decoder)
   An internal net ``t5_n`` of the pre-decoder was the port ``T5_N``, because ngspice
   node names ignore case, so T5 decoded as B1 or B0. A deck of the decoder alone with
   operating points at all 64 codes showed two lines high at code 1. The internal nets
   are now called ``stack5_n`` and so on. The same deck showed lines 1 to 7 low at code 8,
   because they were first taken straight from the low group's thermometer. They now have
   their own gate.

The trim walk needed a fall-back at many codes (withdrawn decoder)
   The trim bench walks the 64 codes in Gray order on one DC sweep, one pin a point,
   each point started from the last solution. At 18 to 32 of the 63 points Newton fails
   on the shifter flip, and ngspice falls back to a fresh operating point inside the
   sweep, 10 to 12 s each, so a run takes 264 to 396 CPU seconds. Pins stepped in 25
   small steps failed as well, because an operating point with a half-flipped shifter
   does not converge. The decoder and the six shifters alone walk all 64 codes with no
   fall-back, and the walk without the array still falls back, so the failures come with
   the analog buffer attached. Settings that did not help: ``option rshunt=1e12``,
   ``itl2`` of 20, 300 or 1000, ``noopiter``, and source stepping in place of gmin
   stepping. A transient walk at 0.8 us a code costs about 10 s a code. In samples 5 to 8
   the fall-back itself fails ("timestep too small"), and a fresh DC sweep started at the
   failing code fails in the same way ("trouble with node ibias").

Every analysis sets the devices up again
   Each ``op``, ``dc`` or ``tran`` after the first in one ngspice session costs a fixed
   3 s on the extracted array alone and about 5 s with the buffer before its first
   iteration, because the kit's PSP and r3_cmc devices are set up again. Benches that
   step codes by separate operating points pay that at every code. A DC sweep pays it
   once, but a sweep of the 33 codes of the array-taps bench met singular matrices at
   every row change with KLU and fell back to gmin stepping, and the Sparse solver took
   about a minute a point on the extracted array, so that bench keeps its 33 operating
   points (about 140 CPU seconds a corner, 77 s at typical once it saved only the vectors
   that it reads, above).

Loop bench carried seven buffers
   The loop bench's seven buffer copies would each have carried the trim decoder. It now
   keeps one copy and one bias, which also stays with the binary trim. Each input level is set by
   ``alter``, the two halves of the Middlebrook probe are two AC runs of the same copy,
   and the step runs on the same copy. The figures agree with the seven-copy bench within
   0.003 (75.52 degrees and 21.76 dB at typical), and a run takes 80 to 107 CPU seconds
   instead of about 206.

Tap overshoot on the mid-scale step
   The step from code 0 to 512 took 1.0735 us at slow_hot on the extracted array, above
   the 1 us stretch goal. We reran the settle bench's deck by hand with TAP_OUT and the
   buffer's tail saved beside VOUT (deck of ``signoff sim signoff/kalora.toml settle
   --corner slow_hot`` on e763905). While the buffer slews up, the tap-side device of
   the input pair is off, and the tail that carries its source and well rises under its
   gate, so its gate capacitance pushes charge into TAP_OUT. The tap crosses its final
   level about 230 ns after the clock edge, peaks 15.7 mV above it at 346 ns and then
   decays with a time constant of about 185 ns, the pole of the string and the 32 buses.
   VOUT follows it to 3.9 mV above its final level at 655 ns and enters the 0.5 mV band
   only at 1.07 us. This confirms the 15 mV, 350 ns and 190 ns of the design review (T2).
   The full-scale step overshoots at the tap as well, by 36.3 mV at 422 ns, but the tap
   is then near VREFH and decays with about 80 ns.

   The time constants below are taken from 70 % to 35 % of the peak. The decay is not a
   single exponential, and it speeds up towards its end (about 140 ns from 35 % to 10 %
   on the mid-scale step).

   =========  ==========  ==============  ============  ==============  ============
   Step       Pair unit   Tap overshoot   Peak after    Tap time        VOUT within
                          (mV)            edge (ns)     constant (ns)   0.5 mV (us)
   =========  ==========  ==============  ============  ==============  ============
   0 to 512   1 x 4 um    15.7            346           185             1.0735
   0 to 512   0.7 x 2.8   4.0             410           192             0.6985
   0 to 1023  1 x 4 um    36.3            422           81              1.0141
   0 to 1023  0.7 x 2.8   18.6            416           82              1.0635
   =========  ==========  ==============  ============  ==============  ============

Input pair at half its gate area
   The input pair keeps its 120 units a side, its 30 uA tail and the 12 pF of
   compensation, and each unit is now 0.7 by 2.8 um instead of 1 by 4 um. W/L and the
   current per unit stay, so the overdrive, the slew rate and the ratio that sets the
   trim step stay too. The input devices of the 63 trim pairs use the same unit. The tap
   overshoot of the mid-scale step fell from 15.7 to 4.0 mV, by a factor of 3.9 where
   the gate area alone gives 2, while the tap's time constant stayed near 190 ns, as
   expected for the array's own pole. The step from 0 to 512 now settles in 0.70 us at
   slow_hot and VOUT stays inside the band after it first enters. Settle bench before
   and after (``signoff sim signoff/kalora.toml settle --corner ...`` on e763905 and
   d1c83b2):

   ==========  ==================  ==================  ==================
   Corner      0 to 512 (us)       Rise, worst (us)    Fall, worst (us)
   ==========  ==================  ==================  ==================
   typical     0.9027 / 0.5506     0.9027 / 0.8793     0.8711 / 0.8739
   slow_cold   0.9463 / 0.5795     0.9463 / 0.9136     0.9047 / 0.9121
   slow_hot    1.0735 / 0.6985     1.0735 / 1.0635     1.0545 / 1.0722
   fast_hot    0.8635 / 0.7137     0.8635 / 0.8454     0.8412 / 0.8348
   ==========  ==================  ==================  ==================

   After the change the worst rise and the worst fall are the full-scale steps at every
   corner. The other rows that the pair can move, before and after, at their worst
   corner or sample:

   ====================================  ====================  ====================
   Figure                                Before                After
   ====================================  ====================  ====================
   Phase margin (loop)                   74.9 deg, slow_cold   84.3 deg, fast_hot
   Gain margin (loop)                    21.4 dB, fast_hot     19.6 dB, typical
   PSRR at DC (psrr)                     87.3 dB, fast_hot     87.3 dB, fast_hot
   PSRR at 100 kHz (psrr)                40.0 dB, slow_hot     40.2 dB, slow_hot
   Trim span (trim)                      16.71 mV, slow_cold   16.71 mV, slow_cold
   Largest trim step (trim)              0.5319 mV, slow_hot   0.5318 mV, slow_hot
   Largest trim step, ten samples        0.594 mV, sample 10   0.596 mV, sample 10
   Supply current (supply)               219.7 uA, typical     219.7 uA, typical
   Mid-code error after trim, samples    -0.26 mV, sample 9    -0.23 mV, sample 1
   Trimmed drift error, samples          0.53 mV, sample 2     0.46 mV, sample 2
   Untrimmed mid-code error, samples     -3.61 to 5.18 mV      -3.50 to 5.15 mV
   ====================================  ====================  ====================

   Untrimmed mid-code error of each sample (``untrimmed_mv``, mV), before and after:

   ======  =====  =====  =====  =====  =====  ======  ======  =====  =====  =====
   Sample  1      2      3      4      5      6       7       8      9      10
   ======  =====  =====  =====  =====  =====  ======  ======  =====  =====  =====
   Before  3.52   4.96   1.61   5.18   0.23   -3.61   -0.01   0.19   2.89   2.00
   After   3.50   4.88   1.79   5.15   0.19   -3.50   0.06    -0.16  3.02   1.65
   ======  =====  =====  =====  =====  =====  ======  ======  =====  =====  =====

   The loop, trim, psrr and supply figures come from ``signoff sim
   signoff/kalora.toml BENCH`` at the four corners (psrr at slow_hot and fast_hot,
   supply at typical) and the ten samples of trim and midcode at typical, on e763905
   and d1c83b2. We take the higher phase margin to come from the smaller pair's drain
   capacitance on the folding nodes, which moves the non-dominant pole up. The loop gain now falls off more
   slowly above 2 MHz (-6.7 against -8.0 dB at 3.2 MHz at slow_hot), which is what costs
   the 2 dB of gain margin. The largest untrimmed error, 5.15 mV, stays well inside the
   16.7 mV trim span on every sample. The pair's own offset sigma grows by hand estimate
   from about 0.3 to 0.4 mV, which is small beside the 2.6 mV sigma of the ten samples. With mismatch, five of the ten
   samples now give a largest trim step above 0.55 mV against four before, because
   sample 1 moved from 0.5499 to 0.5507 mV. That row was already open with the
   binary-grouped trim.

PSRR at DC printed as infinite at fast_hot
   After the re-bias the psrr bench gave an infinite DC figure at fast_hot. ``meas``
   returns its value to seven digits, so VOUT's 20 nV move for the 0.3 V supply step
   vanished in the difference of two levels near 0.762 V. The DC levels are now means
   over 0.2 us of the linearised waveform, taken with ``let`` in full precision
   (6898d3e). The clean-clone CI run of 52a9d10 gave 125.2 to 127.0 dB at DC and 40.2 to
   42.2 dB at 100 kHz over the four corners. Its DC moves, 0.13 to 0.17 uV, lie below
   ngspice's default vntol of 1 uV, so the DC figures bound the simulation's tolerance
   rather than measure the ratio.

Full-scale steps miss the 1 us stretch at slow_hot
   After the shrink the slowest steps at slow_hot are the full-scale ones (1.0635 us
   rising, 1.0722 us falling), and they were above 1 us before it as well (1.0141 and
   1.0545 us). They are set by the buffer and not by the tap. With an ideal step source
   in place of the loop bench's 40 kOhm rppd (the loop deck at slow_hot, run by hand),
   the buffer alone settles in 1.127 us rising and 1.093 us falling with the old pair
   and in 1.115 and 1.092 us with the new one. It slews at 1.9 to 2.1 V/us for about
   0.35 us and then settles with a single time constant of about 120 ns, which matches
   the unity-gain frequency of 1.38 to 1.44 MHz that the loop bench gives at slow_hot.
   The budget of 6 time constants at 2 MHz (0.5 us) holds near typical, but at slow_hot
   the same settling takes 0.7 us.

   In the DAC the tap overshoot had helped the full-scale rise, because it pushed VOUT
   on towards its final level while VOUT was still below it. With half the overshoot the
   step takes 50 ns longer. The loop bench's own step at slow_hot, which has a 40 kOhm
   source, went from 0.69 to 1.00 us for the same reason, while its ideal-source step
   did not move. A further shrink would only lose more of that help, and a unit
   narrower than 0.7 um is a poor trim step. A larger pair would bring the rise back to
   about 1.01 us but not the fall, and it would undo the mid-scale gain. Meeting 1 us on
   the full-scale steps at slow_hot needs a faster buffer (more tail current or less
   compensation), which this change keeps fixed. The stretch rows stay missed at
   slow_hot only, and the 2 us rows are met with a margin of 0.93 us.

   Fix: the compensation went from 12 pF to 8.9 pF, with the nMOS cascode's share cut
   from 84 by 84 um of MIM to 70 by 70 um and the pMOS cascode's 1.5 pF kept for PSRR.
   The slew rate and the unity-gain frequency rise by about a third, and the phase
   margin that the smaller pair had gained pays for it. Runs of ``signoff sim`` on
   1180768 with the change (settle, loop and psrr at the corners named):

   ==========  ==============  ==============  ==========  ==========  ============
   Cc          settle rise,    settle rise,    PM worst    GM worst    PSRR 100 kHz
               fall typical    fall slow_hot   (deg)       (dB)        slow_hot
   ==========  ==============  ==============  ==========  ==========  ============
   12 pF       0.879, 0.874    1.064, 1.072    84.3        19.6        40.16
   10.2 pF     not run         0.872, 0.884    80.8        19.4        not run
   8.9 pF      0.616, 0.614    0.739, 0.755    77.6        19.0        40.16
   ==========  ==============  ==============  ==========  ==========  ============

   With 8.9 pF the settle bench gives 0.642 and 0.647 us at slow_cold and 0.575 and
   0.568 us at fast_hot, so the 1 us stretch is met at every corner, rise and fall.
   The loop's worst margins are at fast_hot and PSRR at DC stays 87.26 dB there.
   The tap overshoot of the 0 to 512 step fell to 1.2 mV at slow_hot and 0.46 mV at
   typical, against 4.0 mV at slow_hot with 12 pF. Why it fell that far was not
   examined.

Drift spread over mismatch samples
   At fast_hot the trimmed offset's move from 27 C and 3.3 V spreads from 0.14 to
   0.76 mV over the ten mismatch samples (0.42 mV without mismatch), and it is lower on
   samples that trim to a higher code. We split it by running the model bench over the
   same ten samples three times: as drawn, with the kit's mismatch switched off
   (``mm_ok=0``) on the four devices of every unit trim pair, and with it switched off on
   the fold sinks (``xn_sink_a``, ``xn_sink_b``) and the top mirror (``xp_top_a``,
   ``xp_top_b``). ``make drift-split`` patches a scratch copy of the project under
   ``build/drift_split/`` for each set and prints the table below. The run was made on
   2e33c47, outside CI, in 10.5 CPU minutes (33 model runs). Codes and offsets are from
   the trim at 27 C and 3.3 V, drifts at fast_hot, all in mV except the codes.

   ===========  ====  =======  =========  ====  =======  =========  ====  =======  =========
   Sample       As drawn                  Trim pairs off            Sinks and top mirror off
   -----------  ------------------------  ------------------------  ------------------------
   \            Code  Offset   Drift      Code  Offset   Drift      Code  Offset   Drift
   ===========  ====  =======  =========  ====  =======  =========  ====  =======  =========
   1            25    -0.2229  0.5072     25    -0.2575  0.5024     31    -0.0682  0.3753
   2            23    0.1665   0.7199     22    -0.1826  0.7187     31    -0.0474  0.6525
   3            28    -0.2708  0.5224     29    0.0304   0.5328     30    -0.1224  0.4983
   4            22    -0.2203  0.6223     22    -0.3402  0.6128     31    -0.0560  0.4278
   5            32    0.2198   0.2744     32    0.0167   0.2609     31    -0.2548  0.3618
   6            39    0.3223   0.1379     38    -0.0239  0.1383     31    -0.0226  0.3360
   7            32    0.1558   0.7578     32    0.0908   0.7487     31    0.1279   0.7471
   8            32    -0.0995  0.3811     31    -0.2695  0.3688     33    -0.2420  0.4118
   9            26    0.0351   0.3067     27    0.2711   0.3153     30    -0.0775  0.4012
   10           29    0.1138   0.4594     28    -0.1441  0.4592     33    -0.0963  0.3944
   No mismatch  31    -0.1355  0.4243     31    -0.1355  0.4243     31    -0.1355  0.4243
   ===========  ====  =======  =========  ====  =======  =========  ====  =======  =========

   ============================  ==============  ==============  ========================
   Drift over the ten samples    As drawn        Trim pairs off  Sinks and top mirror off
   ============================  ==============  ==============  ========================
   Mean (mV)                     0.469           0.466           0.461
   Standard deviation (mV)       0.199           0.198           0.135
   Lowest to highest (mV)        0.138 to 0.758  0.138 to 0.749  0.336 to 0.747
   Range (mV)                    0.620           0.610           0.411
   Slope against code (mV/code)  -0.0235         -0.0252         -0.0217
   Fitted drift at code 31 (mV)  0.417           0.405           0.465
   Variance the slope explains   37 %            40 %            3 %
   ============================  ==============  ==============  ========================

   The unit trim pairs carry none of the spread. Without their mismatch the drift of
   every sample stays within 0.014 mV, and the slope stays near -0.025 mV a code. The
   sinks and top mirror carry the part that follows the trim code. Without their
   mismatch every sample trims to code 30 to 33, so their current mismatch, referred
   through the main pair's gm, is most of the untrimmed offset. The standard deviation
   then falls from 0.199 to 0.135 mV and the range from 0.62 to 0.41 mV, a little over
   half of the variance. The slope of that set rests on codes 30 to 33 alone and explains
   3 % of its variance. The rest, 0.34 to 0.75 mV, comes from the other devices, and
   sample 7 drifts by 0.75 mV in every set. By the area law, the sinks and top mirror at
   four times their area would halve their share and leave a standard deviation of about
   0.15 mV, which was estimated and not run.

   The kit draws each device's mismatch with ``agauss`` as its instance is expanded, and
   an instance with ``mm_ok=0`` draws nothing, so every device after it takes its
   neighbour's draw. A deck of three equal hv nMOS (``mos_ff_mismatch``, seed 2) showed
   this. With ``mm_ok=0`` on the first, the second carried the current the first had
   carried and the third the second's. In the model bench, ``mm_ok=0`` alone on the four
   core devices moved the string error at code 512 of samples 1 and 2 from 46.741 and
   56.326 uV to -50.369 and 13.494 uV, although the array shares nothing with the buffer
   but its place in the draw order. The script therefore follows every switched-off
   device with an idle twin of the same size, all four terminals on the device's bulk
   node, which takes its draws. In the three-device deck the twin gave the other two
   devices their own currents back to 11 digits. In the runs above the string errors at
   codes 512 and 1023 of every sample equal the baseline's to the printed 0.001 uV and
   the run without mismatch is the same in all three sets, and the script fails
   otherwise.

   ``signoff sim signoff/kalora.toml model --corner fast_hot --samples 10`` runs each
   sample twice, for the row at 85 C and for the row at the corner, with equal figures,
   and once without mismatch (21 runs, 5.9 CPU minutes). The script gives the corner's
   own 85 C again with ``--at temp=85``, so each set takes 11 runs.

   The same split on the re-biased buffer (below), on 8e5fcca with ``make drift-split``
   (11.3 CPU minutes), in mV except the codes:

   ===========  ====  =======  =========  ====  =======  =========  ====  =======  =========
   Sample       As drawn                  Trim pairs off            Sinks and top mirror off
   -----------  ------------------------  ------------------------  ------------------------
   \            Code  Offset   Drift      Code  Offset   Drift      Code  Offset   Drift
   ===========  ====  =======  =========  ====  =======  =========  ====  =======  =========
   1            27    0.0041   0.1847     27    -0.0146  0.1786     31    -0.2006  0.0239
   2            26    0.1820   0.1263     25    -0.1894  0.1262     31    -0.2728  0.0131
   3            31    -0.2484  0.0342     32    0.0617   0.0440     30    -0.2529  -0.0029
   4            27    0.0722   0.1141     27    -0.0151  0.1004     31    -0.1847  0.0054
   5            30    -0.0004  -0.0335    30    -0.2387  -0.0434    32    0.1287   0.0021
   6            39    0.2049   -0.1482    38    -0.1409  -0.1483    31    -0.1041  0.0067
   7            33    -0.1911  0.0699     33    -0.2601  0.0611     31    -0.1350  0.0353
   8            30    -0.1108  0.0552     29    -0.2621  0.0414     34    0.2057   0.0107
   9            28    -0.0377  -0.0115    29    0.2042   -0.0034    31    0.3164   0.0024
   10           31    -0.2267  0.0292     31    0.0343   0.0301     33    -0.2553  -0.0066
   No mismatch  31    -0.2634  -0.0031    31    -0.2634  -0.0031    31    -0.2634  -0.0031
   ===========  ====  =======  =========  ====  =======  =========  ====  =======  =========

   ============================  ================  ================  ========================
   Drift over the ten samples    As drawn          Trim pairs off    Sinks and top mirror off
   ============================  ================  ================  ========================
   Mean (mV)                     0.042             0.039             0.009
   Standard deviation (mV)       0.093             0.091             0.013
   Lowest to highest (mV)        -0.148 to 0.185   -0.148 to 0.179   -0.007 to 0.035
   Range (mV)                    0.333             0.327             0.042
   Slope against code (mV/code)  -0.0195           -0.0198           -0.0017
   Fitted drift at code 31 (mV)  0.027             0.021             0.010
   Variance the slope explains   63 %              64 %              3 %
   ============================  ================  ================  ========================

   With the cascodes saturated the drift without mismatch is -0.003 mV, and the sinks and
   top mirror now carry nearly all of the spread: without their mismatch the standard
   deviation falls from 0.093 to 0.013 mV. The trim pairs still carry none. The same
   script on 43ced08, with the sinks at 8u/2u units (four times their first area), gave
   standard deviations of 0.118, 0.115 and 0.013 mV for the three sets, and the sinks at
   16u/4u units cut the first to 0.093 mV. The top mirror was tried at 92u/2u (about its
   W/L at four times its area) in ten-sample model runs at fast_hot on the working tree
   between 43ced08 and 2efa4f7, which were not kept: the drift's standard deviation came
   to 0.086 mV against 0.094 mV and the largest INL to 0.436 against 0.418 LSB, while at
   L = 2 um its Vsg no longer followed the output pMOS's (L = 0.5 um) over temperature and
   the balance of high_a against gate_p moved over about 45 mV between the cold and the
   hot crossings, against the 20 mV the balance allows. The top mirror keeps 42.4u/1u.
   What is left of the spread is the sinks' and top mirror's mismatch referred through the
   main pair's gm, and its change with temperature, which no trim flat over temperature
   removes.

Cascodes at the edge of triode at fast_hot
   Operating points of the buffer block at fast process with the input at 0.762 V, on
   74f8526: the nMOS cascodes' drains sit one output-stage gate voltage above ground,
   and they had 0.14 V (replica side) and 0.21 V (output side) from drain to source at
   27 C and 0.087 and 0.146 V at 85 C. The fold nodes differed by 4.3 mV and then
   17.5 mV, the trimmed offset drifted by +0.42 mV from 27 C and 3.3 V to fast_hot (model
   bench, no mismatch; +0.19 mV at typical, +0.08 mV at slow_hot), and the loop gain was
   77 dB against the plan's 90 dB. Above, the top mirror (overdrive about 0.45 V) and the
   pMOS cascode (about 0.37 V) shared the output pMOS's 0.67 V of source-gate voltage, and
   at slow_cold and code 1023 the tail unit and its cascode had 0.73 V where they needed
   0.8 to 0.9 V. The headroom bench (``kalora/headroom.py``) now prints each device's
   margin over its own saturation voltage, the smallest with its device, the class-AB
   balance and the fold difference at codes 0, 512 and 1023.

   Fix: the output stage's gate levels were divided afresh. Below: the sinks went from
   2u/2u to 16u/4u units (four times the W/L), the nMOS cascodes from 5u/1u fingers at
   four to eight, and VCN comes from a 1u/4.5u diode instead of 1u/10u, so that the fold
   nodes sit midway between the sink's and the cascode's saturation at fast_hot. Above:
   the top mirror at 42.4u/1u (four times its W/L; its Vsg at the branch's 18 uA equals
   the output pMOS's, so high_a sits on gate_p), the pMOS cascodes at twice their W/L,
   and every tail unit, trim tail unit and bias pMOS unit at 2u/4u with a 2u/2u cascode
   instead of 1u/8u with 1u/4u (four times the W/L at the same area), with VCP from a
   1u/2u diode. The bias's nMOS reference copies one sink unit and one cascode finger
   pair, so VBN is set at the sink's own density.

   The headroom bench on the buffer and bias netlists of 74f8526 (``signoff sim
   signoff/kalora.toml headroom`` at the four corners, in a copy of 52a9d10 with those two
   files put back) and in the clean-clone CI run of 52a9d10, smallest margin over
   saturation at codes 0, 512 and 1023 with its device, and the balances at code 512:

   ==========  ===========================  ===========================  ================
   Corner      Margin before (mV)           Margin after (mV)            Loop gain (dB),
                                                                         before, after
   ==========  ===========================  ===========================  ================
   typical     24.7, ``xn_casc_a``          137.0, ``xn_nref_bot``       83.4, 98.4
   slow_cold   54.4, ``xn_abp_src``         135.0, ``xn_abp_src``        not run, 99.0
   slow_hot    -22.1, ``xn_casc_a``         151.0, ``xp_top_a``          88.3, 97.1
   fast_hot    -103.4, ``xn_casc_a``        140.6, ``xp_casc_b``         77.1, 98.7
   ==========  ===========================  ===========================  ================

   Before, low_a stood 76 to 82 mV below gate_n and high_a 212 to 241 mV below gate_p,
   and the fold nodes differed by 1.6 to 18.7 mV; after, the balances lie between -6.5
   and +19.1 mV (slow_hot) and the fold nodes within 0.35 mV. The loop gains before are
   the model bench's, from the slope of the buffer's DC transfer at 85 C, on 74f8526 (its
   loop bench did not print them), and after the loop bench's lowest over the three codes
   at the corner; the model bench gives 100.7, 101.5 and 102.6 dB after at typical,
   slow_hot and fast_hot. The crossings are under Runs outside CI.

Trim steps larger under mismatch after the re-bias
   The trim units at four times their W/L at the same area run at about half their former
   overdrive, so the same threshold mismatch gives about twice the current mismatch. The
   largest trim step over the ten samples went from 0.596 mV (five samples above 0.55 mV)
   to 0.639 mV (sample 10; 0.542 to 0.639 mV over the ten, nine above) in the clean-clone
   CI run of 52a9d10. The nominal step stays at 0.532 mV. The unit trim pairs leave the design with the resistive trim DAC
   of the next step, and the row stays in ``signoff/pending`` until then.

Class-AB balance at the ends of the range
   At codes 0 and 1023 the output stage carries the 20 kOhm load's current, and the
   replica side's class-AB nodes then sit 20 to 40 mV from the output side's, because
   the replica carries none. The rows class_ab_low and class_ab_high are read at code
   512, where the output carries no load current, and the bench prints the ends beside
   them. The top mirror went from 42u to 42.4u in 2efa4f7 to centre high_a against gate_p
   over the corners and the crossings.

Resistive trim DAC (fifth trim design)
   The offset trim is now an auxiliary input pair of 126 main-pair units a side, with
   TRIM_SEL on one gate and TRIM_MID on the other, both from ``kalora_trim_dac``: 63
   rppd units of 0.5 by 120 um between string taps 0 and 32, unit 32 split about
   TRIM_MID, and a six-level tree of hv nMOS passes driven by six static trim shifters.
   The four earlier designs (binary-grouped unit pairs, two thermometer decoders behind
   latching shifters, a thermometer decoder behind static shifters) are described above.
   Every step is now one poly unit. The largest of the 63 steps is 0.5316 to 0.5318 mV
   at the four corners and 0.5334 to 0.5359 mV over the ten samples at typical, against
   0.639 mV for the binary-grouped pairs (trim bench runs of the helper branch on
   ff2e9b5, confirmed by the clean-clone CI run named in the README). The sinks went to
   ten bias units (50 uA) for the auxiliary pair's 15.75 uA a side.

Drift at fast_hot with the trim DAC
   The model bench at fast_hot and 85 C gives, for samples 1 to 10, trim codes 33, 28, 28,
   35, 36, 24, 29, 36, 29 and 37 and drifts of the trimmed offset of -0.079, +0.056,
   +0.065, +0.005, -0.080, +0.231, +0.142, -0.185, +0.041 and -0.073 mV, with the largest
   INL 0.173 to 0.436 LSB (clean-clone CI run of dc3af84). The largest trim step over
   the same samples at typical is 0.5334 to 0.5359 mV and the smallest 0.5264 to 0.5290
   mV; at the four corners every step lies between 0.5314 and 0.5318 mV.

Trim DAC's string floating in the model's array deck
   The array deck first carried the trim DAC unpowered, for the draw order only. Its
   operating point at code 512 then failed dynamic gmin, true gmin and source stepping
   and fell back to a transient one at typical. With every pass gate at 0 the tree's
   inner nodes sit between off devices. The array deck now powers the bias and runs the
   trim DAC from it at trim code 0, and converges by gmin stepping in about 7 s.

Trim shifter's cascode slowed the walk
   With the pull-up cascoded on VCP, a pin falling from VDDD to 0 took 130 to 160 Newton
   iterations at typical and the trim walk fell back to gmin stepping at 26 of 63 steps,
   because the sense node then sees no conductance but the pull-up's. Without the
   cascode it converges in one step at every corner.

Trim walk fell back under mismatch
   The pin device at 0.3 by 2 um has a high Early voltage, so when a pin rises Newton's
   first step meets the pin device and the pull-up both saturated and throws the sense
   node tens of volts. In a clean-clone CI run of ed2d682 with that device the walk fell
   back at slow_cold and on eight of the ten samples (1 to 16 points a run), so those runs
   gave no figure. With the pin device 0.5 um long the helper branch's runs fell back on
   two of eleven runs at typical, and the deck of the sample with 16 points, run again by
   ngspice with only that length changed, gave none. ``rshunt`` of 1e12 on the same deck
   still fell back and moved the steps by 0.8 uV, so it was not kept. Off devices on the
   sense node as clamps took the fall-back out at typical but added one at fast_hot, and
   were not kept either. With the short pin device and a limit of 200 Newton iterations
   a DC point, typical and fast_hot walked with no fall-back (decks of that run changed
   by hand and run by ngspice), but slow_cold fell back at one step in the clean-clone CI
   run of 6f9119f, so the trim rows had no figure there (the next entry gives the
   options and the row that followed).

   The steps that still fall back are falling high bits (bit 4 at typical, bit 3 in a
   sample) that need 160 to more than 200 Newton iterations. The same steps converge in
   under 20 iterations with TAP_OUT on an ideal source or without the array, so the
   sense node's excursion starts them and the slow recovery runs through the array at
   TAP_OUT. On the helper branch (f91c659, b43d26a: 200 iterations on the walk and the
   fresh point at code 0 only) the four corners and nine samples walked with none and
   sample 4 fell back once, and it walked with none at 500 iterations, at about 60 CPU
   seconds more a run. Those two commits were not merged; the limit of 500 iterations
   on every DC point of the trim bench came in with gmin steps of 4 (next entry).

Trim bench's fresh point at code 32 and the walk at slow_cold
   In the clean-clone CI run of 66de5e5 the fresh operating point at code 32 at typical
   failed every gmin stepping in steps of 20 and fell to a transient operating point,
   0.049 mV from the walk, so the run gave no figure; slow_cold and sample 2 each fell
   back once in the walk. On the same decks, gmin steps of 4 and a limit of 500 Newton
   iterations a DC point (``option noopiter gminfactor=4 itl2=500``) gave no fall-back in
   any of the three, fresh points within 1e-7 mV of the walk, and 206 to 258 CPU seconds
   a run. With these options the four corners and eight of the ten samples at typical
   walked with none on the CI decks of the extracted array (those of 66de5e5, whose
   circuit is unchanged, with the option line changed), and samples 2 and 6 fell back
   at one step each, on the extracted array as on the schematic array (``signoff sim``
   of the trim bench). At slow_cold with mismatch, which no row runs, the schematic
   array's samples fell back at 1 to 6 steps, while slow_hot's walked clean.
   A point reached by gmin stepping is still a DC solution converged by Newton at the
   kit's gmin, so the bench no longer withholds the run's figures: it prints the count
   beside them, judged by trim_fallbacks at the corners and by a new row,
   trim_fallbacks_mismatch, on the ten samples.

Class-AB balance with the auxiliary pair
   With each cascode branch at about 19.25 uA the class-AB balances at code 512 were
   -14.7 and -18.1 mV at typical and -22.2 mV at slow_cold, against 20 mV. The output
   devices had 10 um fingers against 2 and 5 um fingers in their gate-level copies, and
   the floating devices one finger against copies half their width, so the two sides
   split differently with process and temperature. The output and floating devices now
   use fingers as wide as their copies, and the top mirror is back at 42.4 um. The
   balances are within 10 mV at the four corners (headroom bench, helper branch on
   069062d). The output stage's quiescent current rose to 108 to 118 uA and the supply
   current at typical from 222.9 to 259.6 uA.

DC PSRR read while the trim DAC recovers
   The psrr bench reads its DC levels 3.5 us after the 0.3 V supply step. The trim DAC's
   pass gates sit on VDDA, so the step kicks the string and filter nodes, which recover
   with about 1 MOhm and 10 pF. VOUT then moved by 3.9 uV at typical (97.7 dB) against
   0.13 uV before, while a DC sweep of the buffer block gives -0.18 uV for +0.3 V (about
   124 dB). The figure is a bound, far above the 60 dB limit, and the bench was left at
   its length to keep CI time.

Mid-code error read before the trim DAC settled
   The mid-code bench's whole-circuit transient moves the trim pins to the searched code
   and read VOUT 1.5 us later, enough for the unit trim pairs. The trim DAC's 10 pF across
   about 2 MOhm of string settles with time constants of about 1.5 to 5 us, so the
   trimmed error came out at 29 to 62 % of the move it should have made, and four of ten
   samples read outside 1.5 mV (-1.59 mV at sample 10) in a clean-clone CI run of 6f9119f,
   which was stopped there. A 60 us window after the change then gave 0.074 mV at
   sample 2 (``signoff sim`` of the mid-code bench at typical, samples 1 and 2, on the
   working tree), but in the clean-clone CI run of 0a92af7 three samples' transients
   were still running after 25 minutes each, and that run was stopped. A changed trim
   code now gets a whole-circuit transient of its own from its own operating point, as a
   trimmed part starts, so its window needs no trim settling. (The untrimmed transient
   later left the bench; see the next entry.)

Mid-code runs under mismatch that give no value
   In the clean-clone CI run of 66de5e5 the buffer deck of sample 6 fell back to a
   transient operating point at trim code 24 during the search, and the whole-circuit
   transients at the searched code of samples 3, 4 and 9 (each from its own operating
   point) were still running after more than 20 minutes, while the six other samples
   finished in about 3 minutes each. The three mid-code rows under mismatch had no value
   there, and a run that gives no value fails the sign-off even where its row is pending.
   There were three causes.

   The whole-circuit transient set the trim pins by their waveforms alone, but ngspice's
   operating point takes a source's DC value (the log says "dc value used for op instead
   of transient time=0 value"), which the fixture holds at code 32. So the "own"
   operating point was that of code 32, and the transient stepped the pins to the
   searched code at 0 s. The DC values are now set to the code as well.

   With that fixed, the transient of sample 3 at code 28 still ran 3.5 us in 61 s and
   then did not reach 3.9 us in 5 minutes at a 100 ns step (78 ns internal), while code
   32 ran to 4 us in 72 s; held to 20 ns it ran to 4 us in 182 s, but the second
   transients of samples 4 and 9 were still running after 10 minutes at 20 ns. The cause
   of the crawl was not found. The bench now runs one transient a run, at the searched
   code from its own operating point, to 2.5 us with steps of at most 20 ns, and reads
   VOUT there: samples 3, 4 and 9 then took 87 to 99 CPU seconds a run, the typical and
   slow_cold corners 77 and 75. The untrimmed figure comes from the search decks at the
   corner, and their agreement with the whole circuit is now checked at the searched
   code (6 to 9 uV on those samples, limit 0.1 mV), so both decks still hold one sample.
   The untrimmed transient of code 32 is gone, which also takes a whole-circuit
   transient out of every run.

   The buffer deck of sample 6 at -20 C and trim code 24 failed dynamic gmin, true gmin
   and source stepping when stepped by 20, 10 or 2 in gmin, and converged by 4; the deck of
   sample 9 at -20 C and code 29 failed by 4 and by 10 and converged by 2. Reached from
   27 C by a DC sweep of the temperature, whose second point follows by Newton from the
   first, both converged with no fall-back and gave the same VOUT as a fresh solution
   that converged (0.6 nV apart on sample 9). The buffer deck now reaches every
   temperature other than 27 C that way, and the block decks step gmin by at most 4.

Function bench stalled at fast_hot
   In the clean-clone CI run of e2e43c3 the function bench at fast_hot had not finished
   after 30 minutes, so the row function had no value there and the run failed (the
   earlier runs of this circuit were stopped before it ended). Its deck, stopped after
   1300 time points, had reached 6.101 us: from the code edge at 6.1 us it took steps of
   0.47, 0.95 and 1.9 ps in turn while the column shifters and the array's tap switch
   gates moved, a step of 3.8 ps failing each time and being cut by eight. Runs of the
   same deck to 9 us with trtol 1, steps held to 5 ns, the trapezoidal method or a gmin
   of 1e-10 had not finished after 7 minutes, nor with ``itl4`` 100 after 16; with
   ngspice's reltol of
   1e-3 or with abstol 1e-10 and chgtol 1e-13 they ran to 9 us in about 2 minutes. The
   function bench now runs with abstol 1e-10 and chgtol 1e-13, keeping reltol at the
   header's 1e-4: the whole run then took 4.5 minutes at each corner, with the code error
   at typical, slow_cold and slow_hot equal to the CI run's to 0.0001 LSB.

Noise bench on the schematic array
   ``.noise`` needs the Sparse solver, because KLU has no noise analysis, and Sparse made
   no progress in 20 CPU minutes on the extracted array's 19,000 capacitors (34 s without
   them). The noise bench therefore runs on the schematic array under a name of its own
   (``kalora.noise``). The extraction holds capacitance only, which plays no part at 1
   and 10 kHz. A lone 0.5 by 120 um rppd gave 31.8 nV per root hertz against 32.0 for an
   ideal 61.8 kOhm, so the kit's poly units make noise.

Mid-code bench
--------------

Mid-code bench too slow for CI
   Every measurement of the trim search was a whole-DAC transient, 5.4 to 7 minutes a
   corner and sample. The search now runs on operating points of a deck with the array,
   bias and buffer only, its row and column lines tied to VDDA or VSS through the
   on-resistance of the shifter's output devices (2.14 kOhm high and 1.49 kOhm low at
   typical, taken from an operating point of those two devices at the corner). The chosen
   code and code 32 are then clocked into the whole DAC from reset, two transients a run.
   Both decks expand the array, bias and buffer first (now the bias, buffer and array,
   see the behavioural model), so that one seed gives them one sample, and the untrimmed
   outputs agreed within 0.0003 mV at typical, on ten samples,
   at slow_hot and at fast_hot. Newton from the initial guess never converges on the
   switch matrix, so both decks go straight to gmin stepping (``option noopiter``), and
   the transients, which are read only when settled, use a 100 ns step. A run took 2.1
   to 2.6 CPU minutes with trtol 30 as well, but in the run of ``.ci/run`` on a clean
   clone of 505eb36 that setting stopped the code load of mismatch sample 7 on the
   extracted array with "timestep too small" at 254 ns. trtol is back at its default,
   and all eleven typical runs then passed (``signoff sim signoff/kalora.toml midcode
   --corner typical``, 71 CPU minutes for the eleven runs on a loaded machine).

Two whole-circuit transients a run
   Each of the two transients repeated the whole DAC's initial operating point and the
   code load, and a transient's cost is set by its edges more than by its length. Both
   codes now run in one transient: code 32 until 2.5 us, then the trim pins move to the
   searched code and VOUT settles for 1.5 us more. At typical every printed figure is
   unchanged (error -0.194 mV, untrimmed 0.3367 mV, agreement -0.0001 mV; ``signoff sim
   signoff/kalora.toml midcode --corner typical``).

Line resistance probe printed nothing
   The session's value pattern can't read an expression with spaces, so the probe of the
   shifter's output resistance failed with "ngspice printed no value". The result is now
   put in a named vector with ``let`` first.

Drawn array
-----------

Implant gaps between units
   The 0.41 um poly space between rppd units leaves 0.05 um between their pSD and
   EXTBlock layers, and DRC flagged 1,122 places each (pSD.b, EXTB.b, ``signoff run
   signoff/array.toml --only drc``). The gaps are filled.

Metal end caps and contact grid
   Three Metal2 line ends over vias were short (M2.c1) and a divided contact step put
   8,640 contacts off grid. The lines now end 0.05 um past their vias and the tie contacts
   sit on a fixed 1.3 um pitch.

First layout fault seen by LVS
   The first planted fault drew one row pair of units 4 um long (1.8 % long), and LVS
   reported it ("L=3.93 in the schematic and L=4 in the layout"), because it compares
   sizes within 1 %. The fault now draws them 3.96 um long (0.8 %), which LVS passes and
   the array's tap row catches (228 to 231 uV against 100 uV at every corner).

Extracted capacitance against the estimates
   The schematic carried estimated wire loads, which the drawn wiring now replaces. From
   the extracted netlist (``signoff extract signoff/array.toml kalora_array``):

   ========================  ==================  ==========
   Net                       Extracted           Estimate
   ========================  ==================  ==========
   row line                  29.8 fF             80 fF
   column bus                24.4 to 26.1 fF     30 fF
   TAP_OUT                   21.0 fF             50 fF
   TRIM_LO, TRIM_HI          0.36, 0.50 fF       30 fF
   string wiring             2.2 fF a tap        none
   ========================  ==================  ==========

   The rppd model carries about 3.6 fF of body capacitance a unit on both netlists, so
   the string goes from about 3.6 to 5.8 fF a unit, while the buses came in lighter. The
   two roughly cancel: the step from code 0 to 512 at slow_hot takes 1.074 us on the
   extracted array against 1.085 us on the schematic.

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

Logic through the stock flow
----------------------------

``make flow`` (``scripts/flow.sh``, with the configuration, SDC and hooks in ``flow/``)
takes ``rtl/kalora_logic.sv`` through OpenROAD-flow-scripts on the kit's ihp-sg13g2
platform, from its own Yosys synthesis to a routed, filled and extracted database under
``build/flow``. The benches still simulate the netlist of ``scripts/synth_logic.tcl``.

Repair and the final report run at the kit's slow (1.08 V, 125 C) and fast (1.32 V,
-40 C) Liberty corners in one session. The clock is 50 MHz. D and RST_N may arrive from
the core up to 10 ns after the clock edge and no earlier than 0.1 ns, the selects must be
out 10 ns before the next edge, and each select carries 20 fF (the level shifter's input
gates, about 11 fF, and its wire). These budgets count from the mean clock arrival at the
ten registers, so the flow reads the SDC again once the tree is built and repairs timing
after that.

The configuration follows the kit's notes in signoff's guide "closing: tool traps between
a stock flow and sign-off" (sections "Every kit" and "ihp-sg13g2"): a 0.1 ns hold margin,
clock clusters of at most 8 sinks with a buffer every 100 um, tracks at 0.48 um across and
0.42 um up with a 0.3 layer adjustment for the global router, and fillers without decap
cells.

The ``flow`` bench runs ``make -s flow`` and prints the worst slack over both corners and
the detailed router's last violation count. A run of ``make flow`` gave:

=================  =====  ===========  ===========  =============
Figure             Limit  Slow corner  Fast corner  Bench figure
=================  =====  ===========  ===========  =============
Setup slack (ns)   >= 0   8.011        9.088        8.0109
Hold slack (ns)    >= 0   0.162        0.099        0.0985
Route violations   0                                0
=================  =====  ===========  ===========  =============

The worst setup path runs from code[5] to COL_SEL[9] and the worst hold path from D[4]
to its register. The routed block has 240 cells on a die of 118 by 118 um (39 % of the
core): 10 registers, 135 gates, 3 clock buffers and 92 buffers from the flow's repair,
75 of them at the ports and 9 for hold. The router went from 69 violations after its
first iteration to 0 after its sixth.

A run from scratch with an empty HOME took 1 minute 34 seconds and 2.3 CPU minutes (user
120.2 s plus sys 17.5 s of ``time make flow``) with two threads, about half of it in the
detailed router.
With the database up to date the bench only reads the reports, in about 6 seconds.

Slack of each corner not in the flow's reports
   With two corners in one session, the final report and its metrics give only the
   worst slack over both, and this OpenROAD refuses ``report_worst_slack -corner``
   (STA-0562). A hook after the final report (``POST_FINAL_REPORT_TCL``) writes the setup
   and hold slack of each corner from ``sta::worst_slack_scene``, and a word in place of
   the infinite slack of a corner without constrained paths, so that the bench fails on
   it.

Behavioural model
-----------------

The model (``kalora/model.py``) adds up, code by code, the string's tap voltages, the
leakage reaching the selected tap times that tap's Thevenin resistance, the buffer's
trimmed offset at 27 C and 3.3 V, its drift to the corner, its gain and the rest of its
offset's dependence on the input level. Its bench (``kalora/model_bench.py``) takes every
parameter from block simulations at the run's corner and sample. The array deck holds
the extracted array with its lines driven through the shifter's output resistance and
gives all 1025 taps at code 0, the string current, and the taps at codes 32, 256, 512,
768 and 1023, whose shifts against the unselected taps give the leakage. The buffer deck
holds the bias and buffer with the input and trim references from sources set to the
array deck's levels. The production trim runs on it at 27 C and 3.3 V, then the bench
takes the offset at the corner, a DC transfer over 0.245 to 1.28 V and a full-scale step
through 1 kOhm, whose slew rate and final time constant give the model's settling. The
mid-code bench runs the production trim on the same two decks and holds them to the whole
circuit on every run, which shows that they hold the run's sample. The agreement bench
(``kalora/agree.py``) holds the model at 33 codes to one deck in which the extracted
array, the bias and the buffer are joined, trimmed on that deck (below).

The model's settling is the buffer's slewing and linear settling, fitted from a full-scale
step through 1 kOhm, and the tap node as a pole of its own. While the buffer slews, the
pair's off device couples the tail's rise into TAP_OUT, so the tap overshoots by V at a
time t_p after the edge and then decays, and VOUT rides on it. The tap pole is
(R_th(k) + R_sw)(C_array + C_in), and a step can't settle before t_p + tau ln(V / 0.5 mV),
so the model takes the later of that time and the buffer's own settling. For example, a
15.5 mV overshoot at 340 ns with a 182 ns pole gives 0.97 us (the full-area pair and
12 pF, below); with the present buffer 1.52 mV at 377 ns and a 164 ns pole give 0.56 us,
and the buffer's own 0.57 us is the later. An overshoot inside the band adds nothing. V is the input pair's gate
area (the INP device of ``kalora_buffer``, read from its netlist) times an overshoot per
unit area, fitted at codes 256 and 512 and interpolated in the tap's resistance towards
zero at the ends of the string. Every parameter comes from block simulations in the
model bench:

==========================  ==================================================  ==============
Parameter                   Block simulation                                    Fitted value
==========================  ==================================================  ==============
R_sw                        array deck at code 512 with 2 uA into TAP_OUT,      10.2 kOhm
                            less the string's R_th(512)
C_array                     array deck, lines switched from code 0 to 512 with  2.84 pF
                            TAP_OUT unloaded: decay of TAP_OUT over R_th(512)
share still to charge       same transient: the decay carried back to the       0.20
                            edge, over the step
C_in                        buffer deck, step through the array's equivalent:   0.42 pF
                            charge into the input over its first tenth          (0.78 pF)
overshoot, its time         buffer deck, steps to the levels of codes 256 and   1.45 mV, 287 ns;
                            512 and back through the equivalent                 1.52 mV, 377 ns
                                                                                (7.9 mV, 282 ns;
                                                                                15.5 mV, 340 ns)
==========================  ==================================================  ==============

The fitted values are from typical at 85 C in the clean-clone CI run of a7120aa, with the
input pair at half its first gate area and 8.9 pF; the values in brackets are from
``signoff sim signoff/kalora.toml model --corner typical,slow_hot`` on f52d837, with the
full-area pair and 12 pF, where R_sw, C_array and the share were the same. The equivalent is the string's R_th(k) from
the step source to a node that carries C_array, with the share still to charge tied to
ground and the rest to the step source, and R_sw from that node to the buffer's input.
When a row switches, its buses share charge with the string's own capacitance, which
already sits at the new tap's level, so about 80 % of the step reaches TAP_OUT at once.
The equivalent does the same. The tap transients add about 13 CPU s to a model run (24 s
before and 37 s after, the two run side by side at slow_hot, most of the difference in
the array deck's transient), and the agreement bench builds the model without them. The
model prints its settling under the settle bench's step names (settle bench runs below).
First with the full-area pair and 12 pF (f52d837; the model at 85 C, the settle bench at
27 C at typical and at 85 C at slow_hot):

==============  ===============  ===============  ===============  ===============
Step            typical model    settle bench     slow_hot model   settle bench
==============  ===============  ===============  ===============  ===============
0 to 256        0.685 us         0.689 us         0.765 us         0.810 us
0 to 512        0.966 us         0.903 us         1.071 us         1.074 us
1023 to 512     0.877 us         0.871 us         0.981 us         1.042 us
0 to 1023       1.037 us         0.860 us         1.159 us         1.014 us
1023 to 0       1.009 us         0.861 us         1.130 us         1.055 us
overshoot, 256  7.9 mV, 282 ns   7.5 mV, 233 ns   8.0 mV, 306 ns   7.8 mV, 277 ns
overshoot, 512  15.5 mV, 340 ns  15.1 mV, 301 ns  15.5 mV, 368 ns  15.8 mV, 357 ns
tap pole, 512   182 ns                            205 ns
==============  ===============  ===============  ===============  ===============

Without the tap the model gave 0.79 and 0.89 us for 0 to 512. The full-scale steps still
come out 0.12 to 0.18 us long, because the buffer's own settling is slewing and then one
time constant, and the class-AB stage ends its slewing closer to the final level than that.

Then with the pair at half its area and 8.9 pF, from the clean-clone CI run of a7120aa
(model and settle bench runs of the sign-off). The settle bench's overshoot at 512 and
typical, 0.46 mV, lies inside the band, so its printed time constant there is the approach
(44 ns), not a decay after the peak:

==============  ===============  ===============  ===============  ===============
Step            typical model    settle bench     slow_hot model   settle bench
==============  ===============  ===============  ===============  ===============
0 to 256        0.485 us         0.396 us         0.555 us         0.486 us
0 to 512        0.573 us         0.472 us         0.652 us         0.555 us
1023 to 512     0.552 us         0.584 us         0.628 us         0.651 us
0 to 1023       0.748 us         0.616 us         0.845 us         0.739 us
1023 to 0       0.719 us         0.614 us         0.811 us         0.755 us
overshoot, 256  1.45 mV, 287 ns  0.54 mV, 234 ns  1.48 mV, 316 ns  1.08 mV, 270 ns
overshoot, 512  1.52 mV, 377 ns  0.46 mV, 404 ns  1.49 mV, 414 ns  1.21 mV, 416 ns
tap pole, 512   164 ns                            185 ns
==============  ===============  ===============  ===============  ===============

Every overshoot is now 1.7 mV or less (the model at fast_hot), so the tap adds at most
ln(1.7 / 0.5) = 1.2 of its poles after its peak, and the buffer's own settling sets most
steps. The model reads 0.06 to 0.13 us long, and 0.02 to 0.03 us short for 1023 to 512;
the cause of the short step was not looked into.

Each term of the model's output error at 85 C, in uV, from the clean-clone CI run of
52a9d10 (model bench, no mismatch; the INL at each code is read from the run's
transfer.csv). The string term holds the two 10 Ohm reference sources, the trim term is
the trimmed offset at 27 C and 3.3 V, and the drift term its move to the corner.

========  ====  ======  =======  ======  =====  =====  ===========  =========
Corner    Code  String  Leakage  Trim    Drift  Gain   Input level  INL (LSB)
========  ====  ======  =======  ======  =====  =====  ===========  =========
typical   0     63.8    0.0      265.6   -2.8   4.7    0.7          0.332
typical   512   -0.4    -0.02    265.6   -2.8   0.0    0.0          0.262
typical   1023  -63.6   0.0      265.6   -2.8   -4.7   0.4          0.195
slow_hot  0     58.3    0.0      264.2   -2.6   4.3    0.6          0.325
slow_hot  512   -0.4    -0.03    264.2   -2.6   0.0    0.0          0.261
slow_hot  1023  -58.2   0.0      264.2   -2.6   -4.3   0.4          0.200
fast_hot  0     70.4    0.0      -263.4  -3.1   3.8    0.2          -0.192
fast_hot  512   -0.4    0.0      -263.4  -3.1   0.0    0.0          -0.267
fast_hot  1023  -70.2   0.0      -263.4  -3.1   -3.8   0.1          -0.340
========  ====  ======  =======  ======  =====  =====  ===========  =========

The trim residual is now the largest term by far. Code c of the unit trim pairs sets c
pairs one way and 63 - c the other, so with no offset of its own the buffer lies midway
between codes 31 and 32, and the nominal part keeps half a step, 0.265 mV, of either sign.
The drift is -0.003 mV at every hot corner and the gain term 4 to 5 uV, from a loop gain
of 100.7 to 102.6 dB in the model bench. Over the mismatch samples the trim residual is
anywhere within half a step and the drift spreads by 0.093 mV (standard deviation at
fast_hot, above), and the largest INL over the thirty samples at typical, slow_hot and
fast_hot is 0.416 LSB (fast_hot, sample 2, at code 227: trim residual 0.182 mV, drift
0.126 mV, and the string's own error under mismatch, 70 uV at code 0 and 56 uV at 512).

Before the re-bias, in the run of a7120aa (and in ``signoff sim signoff/kalora.toml model
--corner typical,slow_hot,fast_hot --samples 0`` on 74f8526, with the same figures), the
trim term was -194.1, -215.9 and -135.5 uV, the drift +187.0, +82.4 and +424.3 uV and the
gain term 34.5, 19.7 and 71.8 uV at code 0 (typical, slow_hot, fast_hot), with loop gains
of 83.4, 88.3 and 77.1 dB in the model bench. The drift then cancelled most of the trim
residual at typical and slow_hot, which gave 0.103 and 0.210 LSB, and at fast_hot it was
the largest term, 0.438 LSB. The rows inl_hot and inl_hot_slow_stretch now read 0.332 to
0.340 LSB and 0.325 LSB, the first lower at its worst corner and the second higher by the
half step that the drift no longer hides.

Expression sources on the lines never converged
   The first array deck drove every row and column line from a behavioural source of a
   swept index, so that one DC sweep could walk the codes. Its first operating point had
   not converged after 300 s with the buffer attached, and took 35 s with the buffer
   unpowered, where plain sources took 0.6 s. Every line is now a source behind its
   driver's resistance, moved by ``alter`` between operating points (``LineDrive`` in
   ``kalora/search.py``).

The array made every buffer operating point slow
   A buffer deck that kept the array, unpowered, only to keep the kit's draw order took
   4 to 7 s an operating point and 16 s for the step, against 0.7 s and 3.4 s for the
   bias and buffer alone. The kit draws each device's mismatch as its instance is
   expanded, so the bias and buffer now come ahead of the array in ``kalora_dac`` and
   both block decks, and the buffer deck stops after the buffer.
   With the mismatch libraries and seed 3, VOUT of the buffer deck was 0.74658835765 V
   alone and with the array expanded after it, and 0.74802150219 V with the array ahead
   of it. The whole circuit's mismatch samples are therefore new draws from this change
   on, and the mid-code figures under mismatch in the README come from them.

Time constant fit at 27 C
   The agreement bench stopped at 27 C with "the error in the tail does not decay". As
   slewing ends the class-AB stage carries the output 1.65 mV past its final level and
   then 38 mV back below it, and the fit had opened at the first sample inside 1/20 of
   the step, which lay on that swing. It now takes the longest unbroken stretch of the
   tail between its two bounds (95.6 ns rising and 93.7 ns falling on that run's step),
   and a test holds a synthetic step with such a swing.

Agreement below the figure's unit
   Model and transistors agreed within 0.0002 mV at 33 codes, and signoff took a figure
   that far under its 0.3 mV limit for one printed in the wrong unit. The model was then
   built from the same block simulations that it was held to, so the agreement checked
   only the model's composition and its interpolation of the buffer's transfer and of
   the leakage, and its figure was declared as printed.

Agreement on the joined deck
   The agreement bench now holds the model to one deck of the extracted array, the bias
   and the schematic buffer, joined at TAP_OUT, TRIM_LO and TRIM_HI, with VOUT fed back
   to INN and loaded by 50 pF and 20 kOhm. As in the block decks, the 64 lines are
   sources behind the shifter's output resistance, the references come through 10 Ohm,
   IBIAS is 5 uA and the trim pins are sources through 500 Ohm, and the deck expands the
   bias, buffer and array first. The production trim runs on this deck at 27 C and
   3.3 V, and then one operating point a code at the run's temperature solves the 33
   codes, with the lines and trim pins moved by ``alter`` in one session. The model is
   still built from its block decks, but with the joined deck's trim code. Its buffer
   deck measures that code and its neighbour across the target in place of the search,
   and the bench prints the code that the block decks would have kept
   (``block_trim_code``) whenever it differs from the joined deck's.

   From ``signoff sim signoff/kalora.toml agree --corner typical`` on c4a2536 (the
   times are those of each run folder, the two runs side by side):

   ===========  =========  ===============  ==========  ================  ========
   Temperature  Trim code  Largest error    Worst code  Operating points  Time
   ===========  =========  ===============  ==========  ================  ========
   27 C         31         0.000061 mV      1023        39                208 s
   85 C         31         0.000188 mV      1023        40                167 s
   ===========  =========  ===============  ==========  ================  ========

   Both runs took user 376.6 s plus sys 2.9 s, about 5 s an operating point at 27 C and
   4 s at 85 C, and the model's block decks 12 to 13 s a run. A search on the block
   decks would have kept the same trim code, 31, which leaves -0.19 mV on the joined
   deck.

   The decks agree this closely because the buffer's input and the trim pairs' gates
   draw no current worth the name at DC, so joining the blocks moves no level that the
   model reads. No loading of the string by the buffer's input shows, and the lines have
   the same source resistance in both. Code 1023 is the worst at both temperatures because its input, 1.2729 V, lies
   2.9 mV past the last point of the model's transfer sweep. The sweep's 12.5 mV steps
   stop at 1.270 V, short of its 1.280 V end, and the model holds the buffer's offset at
   that last value while the buffer's offset still falls, by 0.021 uV/mV at 27 C and
   0.063 uV/mV at 85 C, which gives the 0.06 and 0.19 uV. Every other code agreed
   within 0.03 uV. That rest is largest at code 32 at 85 C (-0.026 uV), falls to 1 or
   2 nV at the leakage codes 256, 512 and 768, and is at most 0.005 uV at 27 C, which
   points at the leakage that the model holds below code 256. The figure is still far
   below its unit, so it stays declared as printed. No run failed.

Planted fault that moves the model
   ``tests/faults/long_upper_half.patch`` places rows 16 to 31 from a unit drawn 0.8 %
   long, within the 1 % that LVS allows. The lower taps then sit about 1.8 mV low at code
   512, the mid-code trim moves that to the end codes, and the model's INL at 85 C and
   typical went from 0.10 to 2.22 LSB (``signoff sim signoff/kalora.toml model --corner
   typical`` on a patched copy of 21b225b), which fails the row inl_hot.

Steps of gmin
   Every operating point of the coupled bias, buffer and array ran gmin stepping from
   the start, 6.4 s each with ngspice's default steps. Steps of 20 took 3.5 to 4 s, steps
   of 50 and 100 took 4.2 to 5.6 s, and all gave the same VOUT to 0.01 nV (two codes on
   the coupled deck of a model run at typical, 85 C). The block decks and the whole
   circuit's first operating point use ``gminfactor=20``, and the mid-code bench printed
   the same figures with it at the four corners and on the ten samples (``signoff sim
   signoff/kalora.toml midcode``, code of 98e5a6c).

CI over its time budget with the model
   The first clean-clone runs of ``.ci/run`` with the model, agreement and flow benches
   took 166.4 and 166.6 CPU minutes (7c15930 and 98e5a6c, the first beside other
   simulations). By the run folders of 98e5a6c the mid-code bench took 2495 s, the model
   850 s over its 23 runs and the agreement bench 494 s, most of the last two in
   operating points of the coupled bias, buffer and array at 3.5 to 5 s each. The buffer
   draws no current at its input, so the coupled deck is not needed: the mid-code search
   and the agreement bench now solve the array deck (about 1.5 s) and then the buffer deck
   at its TAP_OUT and trim taps (about 0.8 s), and the model bench no longer checks code
   512 on the coupled deck, since the mid-code bench holds the same decks to the whole
   circuit within 0.1 mV on every run. The coupled search deck is gone. The run of
   ``.ci/run`` on a clean clone of b54afde then took 23 minutes and 142.5 CPU minutes
   (user 8478.4 s plus sys 74.5 s) with the same figures. The model bench then solved
   the array and the buffer once where its corner is the trim condition, and took the
   trim's own verified output, and the run on 4c83b76 took 21 minutes and 133.4 CPU
   minutes (user 7931.0 s plus sys 71.7 s), every figure in spec/values.csv unchanged.

INL at fast_hot with mismatch
   The sign-off runs the model's mismatch samples at typical only. Run by hand at
   fast_hot and 85 C on the same ten samples (``signoff sim signoff/kalora.toml model
   --corner fast_hot``, code of 98e5a6c), the largest INL ran from 0.17 to 1.03 LSB, and
   sample 7 missed 1 LSB at code 0. Its trimmed offset drifts by 0.75 mV from 27 C and
   3.3 V to 85 C and 3.6 V, against 0.15 mV in the plan's budget, and the gain term adds
   0.11 mV at the end codes. At slow_hot the same samples gave 0.11 to 0.35 LSB. The case
   is listed in ``signoff/pending``. With the input pair at half its gate area and 8.9 pF
   of compensation the same run (``--corner fast_hot --samples 10``, a7120aa) gave 0.43
   to 1.10 LSB: sample 7 at 1.10 LSB (code 15, drift 0.76 mV) and sample 2 at 1.07 LSB
   (code 12, drift 0.72 mV), the other eight at 0.75 LSB or less, with drifts from 0.14
   to 0.62 mV. The likely cause is the area law: the pair at half its area has about 1.4
   times the offset for the trim to take out, and the trim's correction drifts with it.
   No run has separated that from the new samples' draws, and the row stays pending.

Lumped tap missed the overshoot
   The first tap equivalent was one resistor and one capacitor, both from a 2 uA step
   into TAP_OUT of the array deck, in front of the buffer deck's input. It overshot by
   6.6 mV at 555 ns after a step to code 512 at typical, against 15.1 mV at 301 ns in the
   settle bench, and the model read 1.01 us for 0 to 512 (model bench at typical, on the
   working copy ahead of ce9e830). The whole circuit's TAP_OUT had
   covered 72 % of that step 50 ns after the edge, where one pole of 115 ns covers 35 %,
   because the new row's buses share charge with the string's capacitance. The bench now
   switches the array's lines from code 0 to 512 with TAP_OUT unloaded, splits the
   array's capacitance by the share still to charge after the jump, and takes R_sw from
   an operating point with the probe current (the table above).

Two poles in series settled too late
   The first settling law fed the tap's decay through the buffer's pole, so the output's
   error ended as V T / (T - tau) exp(-t / T). With the tap pole that read 1.10 us for
   0 to 512 at typical against 0.90 us (model bench, working copy ahead of ce9e830), and
   with the settle bench's fitted decay of TAP_OUT (105 ns) in its place it gives
   0.67 us. Once slewing ends the output follows the tap much faster than the 108 ns of
   the buffer's full-scale fit, so the model now lets VOUT ride on the tap from its peak
   and takes the later of the two times.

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

Tap node in the settle bench
   The settle bench steps through codes 0, 256, 0, 512, 1023, 0, 1023 and 512, 2 us
   apart, and saves TAP_OUT beside VOUT. Its post-processing fits the overshoot of TAP_OUT
   past its final level, the overshoot's time after the clock edge and the decay after it,
   over the longest stretch between half the overshoot and the larger of 0.1 mV and 20
   times the settled tail's noise (``kalora/model_fit.py``). From ``signoff sim
   signoff/kalora.toml settle --corner typical`` and ``--corner slow_hot`` (code of
   f52d837):

   ==========  ========  ===========  ======  ==========  ===========  ======  =========
   Corner      0 to 256  overshoot    decay   0 to 512    overshoot    decay   rise,
               (us)      (mV, ns)     (ns)    (us)        (mV, ns)     (ns)    fall (us)
   ==========  ========  ===========  ======  ==========  ===========  ======  =========
   typical     0.689     7.52, 233    97.2    0.903       15.09, 301   104.5   0.903,
                                                                               0.871
   slow_hot    0.810     7.84, 277    119.4   1.074       15.77, 357   108.1   1.074,
                                                                               1.054
   ==========  ========  ===========  ======  ==========  ===========  ======  =========

   The overshoot is as the design review found (V3), but TAP_OUT does not decay with one time
   constant near 190 ns. Its decay speeds up from about 500 ns just after the peak to
   100 ns near 1 mV, because the output and the tail go on coupling into it, and it
   crosses its final level by 20 to 30 uV. What lasts about 190 ns is VOUT's approach:
   (settling time - peak time) / ln(overshoot / 0.5 mV) gives 168 to 208 ns over both
   steps and corners, which is the tap pole (R_th + R_sw)(C_array + C_in) of 146 to 205 ns
   that the model uses. The decay that the bench prints is therefore a check of the tap's
   shape against the model's block step (92 to 116 ns), not the pole.

   With the pair at half its area and 8.9 pF, in the clean-clone CI run of a7120aa (a
   decay marked "approach" is fitted on the approach, because the overshoot lies inside
   the band):

   ==========  ========  ===========  ===========  ==========  ===========  ===========  =========
   Corner      0 to 256  overshoot    decay        0 to 512    overshoot    decay        rise,
               (us)      (mV, ns)     (ns)         (us)        (mV, ns)     (ns)         fall (us)
   ==========  ========  ===========  ===========  ==========  ===========  ===========  =========
   typical     0.396     0.54, 234    105.7        0.472       0.46, 404    43.9         0.616,
                                                                            approach     0.614
   slow_cold   0.432     none         31.7         0.528       none         55.0         0.642,
                                      approach                              approach     0.647
   slow_hot    0.486     1.08, 270    122.9        0.555       1.21, 416    133.9        0.739,
                                                                                         0.755
   fast_hot    0.350     1.53, 200    91.0         0.409       1.39, 311    103.6        0.575,
                                                                                         0.568
   ==========  ========  ===========  ===========  ==========  ===========  ===========  =========

   The two added steps make the transient 16.1 us instead of 12.1 us. Runs of the bench
   before and after the change, side by side under ``/usr/bin/time``, took 242 and 313
   CPU s at typical and 226 and 295 CPU s at slow_hot (code of f52d837), about 30 % more,
   so the bench's 1200 CPU s over four corners become about 1560.

Tap decay too short to fit after the compensation change
   With 8.9 pF of compensation the tap overshoots by only 0.46 to 0.54 mV at typical,
   and the stretch between half the overshoot and the 0.1 mV floor holds about one time
   constant, which the bench's 20 ns step samples five times. The fit wanted ten
   samples, so the settle bench's post-processing stopped at typical with "only 5
   samples lie in the node's decay" (``signoff sim signoff/kalora.toml settle`` at
   typical, slow_cold and fast_hot, 1180768 with the change). The decay fit now needs
   four samples. Its other checks stay, and the fit on the same file gave 106 and
   126 ns for the 0 to 256 and 0 to 512 steps.

Tap overshoot inside the band
   The clean-clone run of ``.ci/run`` on a63a57f failed: the model bench's fit of the
   buffer's tap step stopped on mismatch samples 2 and 6 (27 C), on samples 2 to 4 at
   85 C and at fast_hot with "only 2 samples lie in the node's decay" or "no decay to fit
   between 0.0567 and 0.1000 mV". With 8.9 pF of compensation the falling step's tap
   overshoot is 0.1 to 0.5 mV, already inside the 0.5 mV band, and half of it lies at or
   near the 0.1 mV floor of the fit. The settling law ignores an overshoot inside the
   band, so the fit now keeps such an overshoot and its time as measured and takes the
   time constant from the approach instead, from 1/20 of the step down to the floor
   (``tap_response`` in ``kalora/model_fit.py``, with a synthetic case of 0.24 mV).
   The same run took 159.6 CPU minutes, and its model bench spent about 13 CPU s a run on
   the tap transients, also on the twenty mismatch samples, whose settling no row reads.
   The tap transients now run at the corners only; the model bench reads a sample from
   the kit's mismatch sections in the run's header. With both changes ``signoff sim
   signoff/kalora.toml model`` at typical, slow_hot and fast_hot, and at typical on six
   samples at 27 C and 85 C, ran through (a7120aa).

Whole-circuit benches at slow_cold after the re-bias
   A full ``signoff run`` with the re-biased buffer stopped twice at slow_cold. The
   function bench, at trtol 30, ended with "timestep too small" at 13.7 us. The settle
   bench's tap fit of the 0 to 256 step stopped with "only 3 samples lie in the node's
   decay": the tap rose to a second hump of 1.52 mV and then decayed within a few tens
   of ns, which the 20 ns step sampled three times. The function bench is back at trtol 7, and
   the settle bench steps at 10 ns, as the model's block steps do. ``signoff sim
   signoff/kalora.toml function settle`` at the four corners then ran through on
   8e5fcca (0.0637 to 0.0754 LSB; rising settling 0.498 to 0.695 us and falling 0.596 to
   0.760 us; the 0 to 256 tap decay at slow_cold fitted at 27.7 ns), in 13.7 minutes
   and 54 CPU minutes for the eight runs, four at once.

Runs outside CI
---------------

The crossings of the specification's ranges that the four sign-off corners leave out are
corners of ``sweeps/crossings.toml``, which adds them to the sign-off configuration.
``make crossings`` runs the shifter, loop, trim, psrr, supply and headroom benches once at
each of them, on the extracted array (``signoff sim sweeps/crossings.toml shifter loop
trim psrr supply headroom --corner ... --samples 0``). The logic rail is 1.08 V except
where noted. The table comes from one run of all six benches on 8e5fcca (the re-biased
buffer and bias; 34 CPU minutes, 4.5 minutes on 8 cores). Headroom is the smallest margin
over saturation at codes 0, 512 and 1023, and the class-AB balances are at code 512.

==========================  =======  ===========  ======  =======  ============  ======  ===========  ========  ============
Crossing                    shifter  loop PM, GM  loop    trim     psrr DC,      supply  reference    headroom  class-AB low,
                            (ns)     (deg, dB)    gain    step     100 kHz (dB)  VDDA    (uA)         (mV)      high (mV)
                                                  (dB)    (mV)                   (uA)
==========================  =======  ===========  ======  =======  ============  ======  ===========  ========  ============
sf, 3.0 V, -20 C            2.83     76.8, 19.6   99.1    0.5318   125.0, 43.2   211.5   6.45         133.4     -16.7, -18.1
sf, 3.6 V, 85 C             3.24     79.8, 19.5   98.2    0.5319   132.1, 41.3   232.8   6.38         147.0     7.3, 8.2
fs, 3.0 V, -20 C            2.79     77.3, 19.8   98.5    0.5319   124.2, 43.0   212.3   6.45         129.1     -8.6, -9.2
fs, 3.6 V, 85 C             3.13     80.2, 19.6   97.6    0.5320   117.9, 41.1   233.6   6.38         144.2     15.9, 17.7
ff, 3.6 V, -20 C, 1.32 V    2.01     76.1, 18.7   101.2   0.5318   110.1, 44.1   217.5   7.11         126.9     -17.0, -19.6
ff, 3.0 V, 85 C             3.44     79.0, 18.6   95.4    0.5319   126.8, 42.2   230.5   7.04         139.2     3.4, 4.0
ff, wcs passives, 3.6 V,    2.75     79.7, 20.5   98.4    0.5319   125.3, 40.5   234.5   5.83         140.6     4.5, 5.3
85 C, 1.32 V
ss, bcs passives, 3.0 V,    3.17     77.3, 18.6   99.2    0.5319   125.2, 43.9   210.8   7.11         135.0     -6.4, -6.5
-20 C
==========================  =======  ===========  ======  =======  ============  ======  ===========  ========  ============

Every crossing walked all 64 trim codes, with spans of 16.705 to 16.730 mV and largest
steps of 0.53177 to 0.53199 mV, and every figure meets its row. The smallest headroom
margin, 126.9 mV, is the bias's nMOS reference (``xn_nref_bot``, the sink's copy) at ff,
3.6 V, -20 C; at the hot crossings the output side's pMOS and nMOS cascodes
(``xp_casc_b``, ``xn_casc_b``) come within 2 mV of it. The fold nodes differ by 0.05 to
0.38 mV. The class-AB balance at code 512 runs from -19.6 mV (high_a against gate_p, ff,
3.6 V, -20 C) to +17.7 mV (fs, 3.6 V, 85 C), within the 20 mV the rows allow; it moves by
about 0.25 mV per degree, so the cold and the hot crossings sit at its two ends. The lowest
loop gain, 95.4 dB, is at ff, 3.0 V, 85 C and code 0, and the lowest gain margin is
18.6 dB, against 17.5 dB before the re-bias.

The run before the re-bias (1f51079, five benches, 44 CPU minutes) gave phase margins of
76.0 to 79.9 degrees, gain margins of 17.5 to 22.2 dB, PSRR at 100 kHz of 40.4 to
44.1 dB, supply currents of 208.0 to 231.1 uA and the same reference currents; its DC
PSRR lay between 83.6 and 117.5 dB, with the bench's levels then read by ``meas`` at seven
digits (above). An earlier run of the same crossings with the first withdrawn thermometer
decoder in the buffer had its trim walk stop after 8 of 64 codes at ff, 3.6 V, -20 C and
after 18 at ss with bcs passives, at -20 C, and the loop bench's first operating point at
fs, 3.0 V, -20 C failed gmin and source stepping; those three run now.

Earlier, the function bench at sf with VDDA 3.6 V and VDDD 1.08 V gave 0.073 LSB at -20 C
and 0.096 LSB at 85 C on the schematic array with the binary trim. It was not run again.

CI time
-------

The first whole-circuit transient took 4.5 minutes for 4 us. Almost all of it was device
evaluation of about 3500 PSP transistors, over 24,000 equations. KLU as the linear solver
and a time step of 10 to 20 ns where the figure allows it brought a whole CI run to about
26 minutes on 8 cores.

With the drawn array in every bench the run of ``.ci/run`` on a clean clone of 505eb36
took 52 minutes on 8 cores and 257 CPU minutes (user plus sys of ``time bash .ci/run``),
against the 160 that a 2-core machine needs to finish inside 120 minutes. The extracted
array brings about 19,000 capacitors, 17,000 of them under 1 fF, all kept by the
extraction's zero threshold.

A whole-circuit transient costs about 40 ms of device evaluation and factoring per
Newton iteration, and most of its time points sit at the clock, data and reset edges
(``rusage`` of the function deck at typical: 2722 time points and 11,157 iterations for
25.6 us, of which only 256 points are set by the 100 ns step). The same deck took 413
CPU seconds with four other simulations running and 493 with seven. The run was cut by:

- the mid-code bench's two whole-circuit transients merged into one (above);
- the trim sweep's ramped pins (above), which removed most gmin fall-backs;
- the psrr bench at a 50 ns step over 18 us instead of 10 ns over 27 us, once its
  correlation window was mended (above);
- the settle bench's codes 2 us apart instead of 3 us, and a 20 ns step: cutting the
  3 us windows of the typical waveform at 2 us moved no settling time by more than
  0.3 ns, and the 20 ns step moved them by at most 5 ns (rise 0.9027 against 0.9045 us,
  fall 0.8711 against 0.8708 us at typical) for 10 % fewer CPU seconds;
- the function bench's codes 1.5 us apart instead of 2 us: in the typical settle
  waveform a full-scale step is within 9 uV (0.009 LSB) of its final level 1.5 us after
  its clock edge, and the function bench's largest step is 255 codes. Its figure at
  typical is unchanged (0.0787 LSB).

Runs of ``.ci/run`` on clean clones with an empty HOME, 8 cores: bec244d (the first
four cuts, ramped binary trim walk) 30 minutes and 179 CPU minutes; d16ccab (three
quarter ramp, settle at 20 ns) 33 minutes and 199 CPU minutes, its trim walk falling back
at 214 points over the samples; f8cd567 (Gray-order walk) 28 minutes and 174 CPU
minutes, with the trim bench's samples falling back at 106 points. In that last run the
14 trim runs took 2739 s by their folders' times, against 1780 s for the same decks run
by hand eight at a time beside one another only, and the mid-code bench 2364 s.

The trim walk's stone and the saved vectors (trim, array-taps, mid-code search; both
above) then brought the run of ``.ci/run`` on a clean clone of d932735 with an empty HOME
to 19.5 minutes on 8 cores and 126 CPU minutes (user 7529.8 s plus sys 33.9 s), within
the budget, with every figure in both configurations' ``spec/values.csv`` equal to the
run of 81ac42c. By the times of the run folders the trim bench's 14 runs took 959 s
(2344 s in the run of 81ac42c; 20 fall-backs in all, 6 of them at fast_hot), the mid-code
bench 2140 s, the function bench 1560 s and the settle bench 1125 s. The run on a clean
clone of 8d58f7e (code order read from the pin sources) took 18 minutes and 117 CPU
minutes (user 6970.6 s plus sys 32.1 s), with the same figures and the same 20 trim
fall-backs.

The tap node in the settle bench (two more steps, 16.1 us) and in the model bench brought
the run on a clean clone of a63a57f to 25 minutes and 159.6 CPU minutes, and that run
failed (tap overshoot inside the band, above). With the model's tap transients at the
corners only, the run on a7120aa took 24 minutes and 150.9 CPU minutes (user 8975.3 s
plus sys 77.5 s), against 123.7 for cf46a56 before the tap node was added.

With the resistive trim DAC the run of ``.ci/run`` on a clean clone of dc3af84 with an
empty HOME took 40 minutes on 8 cores and 208.6 CPU minutes (user 12,434.0 s plus sys
81.8 s), over the 180 that the project allows, against 131.2 for 52a9d10 before the
trim DAC. By the times of the run folders: the trim bench's 14 runs 56.6 minutes (each
walk has 64 DC points and five fresh operating points with the extracted array attached,
about 20 s a fresh point by gmin stepping), the trim fault's four runs 25.7, the mid-code
bench 23.7, settle 23.0, model 21.6, agree 18.9, function 18.4 (its four runs took 36
minutes in the run of e2e43c3 at ngspice's tolerances, not counting the fast_hot run
stopped at 30), noise 4.3, psrr 5.7 and supply 4.8. The block decks' gmin steps of 4
made the agreement bench's two runs slower (14.8 minutes in the run of 66de5e5 with
steps of 20). The settle bench ran about 40 % faster with the function bench's
tolerances, but its settling times moved by up to 3 ns (0.5031 against 0.5003 us rising
at typical), so it was left at ngspice's.

Tried and not kept: a ``.nodeset`` of all 1023 string taps at their ideal levels in the
mid-code search deck, which neither let Newton converge from it nor shortened the gmin
stepping (operating points at typical by hand); a one-sweep array-taps bench with ramped
row and column lines, which fell back to gmin stepping at its 1e-6 reltol (7 fall-backs
in its first 2.5 minutes at typical, against 120 CPU seconds for the 33 operating
points), and ``itl4`` of 25 for the function bench, which changed neither its time
points nor its iterations.

