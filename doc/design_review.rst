Design review
=============

The plan was reviewed before design work by reading the specification and the plan and
working concrete cases through them by hand. No simulation was run for the review itself.
Each fault found is kept below with its fix and the bench or run that now covers it.
Rows R1 to R7 come from the first review, S1 to S3 from a second one, C1 to C4
from the review of the changed plan (thermometer trim, 160 kOhm string, trim search on
operating points), and T1 to T3 and V1 to V4 from the review after the array was drawn,
which read the netlists, the design notes and a slow_hot settling waveform with the tap
node saved. T3, V2 and V4 concern power sequencing, which the specification does not
cover, and are not built yet. P1 to P5 come from the review after the model had landed,
which read a clean-clone CI run, the buffer and bias netlists, the model bench's INL terms
and operating points of the buffer at fast process, and W1 to W5 from a reading of the
plan as changed for them. P3, W1, W3 and W5 concern the resistive trim DAC, which has
since replaced the unit trim pairs.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Code 0 to 1023 at slow_hot with the input pair in weak inversion. The slew rate over
       the unity-gain frequency is then 2nkT/q, about 80 mV at 85 C, and the step takes
       2.1 to 2.2 us.
     - blocking
     - Main pair in strong inversion (Vov near 0.2 V), so the ratio is Vov. About 30 uA
       of tail into about 12 pF of compensation.
     - settle bench at every corner, which also prints the 20 to 80 % slew rate of the
       full-scale steps; loop bench at slow_cold
   * - R2
     - Two shared auxiliary trim pairs give a step that follows tanh(x)/x of the pair and
       the main pair's compression, 0.567 mV at typical against 0.55 mV.
     - blocking
     - 63 unit trim pairs at the main pair's current density, each swapping its gates
       between string taps 0 and 32, so the step is a device ratio times 32 mV and each
       pair's own offset drops out. They are grouped by bit (1, 2, 4, 8, 16 and 32
       units); switching them one at a time was tried twice and withdrawn (S3).
     - trim bench at the four corners, printing all 63 steps
   * - R3
     - With every cell in one orientation the switch of an odd-row unit sits on its upper
       end. Codes 63 and 64 then give the same output and DNL is +1 LSB at 16 row
       boundaries.
     - blocking for the drawn array
     - Tap k is the lower end of unit k, and the odd rows are mirrored.
     - function bench codes 31, 32, 63, 64, 511, 512, 991, 992 and 1023
   * - R4
     - At 85 C the end-code INL terms summed to 1.11 mV, and a plain binary search leaves
       up to a whole trim step.
     - serious
     - The trim search ends by comparing the code found with its neighbour across the
       target, so the residual is at most half a step.
     - trim procedure tests (targets 0.3 and 0.7 of a step past a code, offsets of both
       signs); the midcode bench prints the residual; the model bench prints each INL term
       (string, leakage, trimmed offset, drift, gain, input level) at codes 0, 512 and
       1023, at 85 C at typical, slow_hot and fast_hot and on ten samples
   * - R5
     - A DC solution of the flip-flops can rest on the middle root, leaving several row
       and column lines partly on, so a static-code figure belongs to an unknown code.
     - serious
     - Static benches clock the code in from reset with real edges and run a transient.
       Each one fails unless exactly the expected ROW and COL lines are above 0.9 VDDA,
       every other line is below 0.1 V and VOUT is within 2 mV of its ideal level.
     - supply, psrr and midcode benches (the check in ``benches/static_check.inc``)
   * - R6
     - At sf with VDDA 3.6 V and VDDD 1.08 V the level shifter's pull-up gains overdrive
       while its pull-down does not, so a marginal shifter flips late or not at all.
     - serious
     - The pull-down gives at least twice the pull-up current at that crossing, at both
       temperature ends.
     - shifter bench at the four corners in CI. Run by hand outside CI at sf, VDDA 3.6 V,
       VDDD 1.08 V: the shifter flips in 2.4 ns at -20 C and 3.2 ns at 85 C with a
       pull-down to pull-up ratio of 5 or more, and the function bench gives 0.073 and
       0.096 LSB there
   * - R7
     - The string was given as 128 to 400 kOhm, and the low end would draw exactly 8 uA.
     - minor
     - String resistance taken from the kit's rppd spread and temperature coefficient.
     - supply bench, ``iref_ua`` at every corner
   * - S1
     - A row change closes 32 tap switches, so the string charges all 32 column buses.
       With 80 kOhm of tap resistance and 0.3 pF a bus that is a 0.77 us time constant,
       while the settle bench only stepped between the end codes.
     - serious
     - String lowered to about 160 kOhm (the reference current stays under 8 uA at the
       fast cold end). The settle bench steps 0 to 512 and 1023 to 512 as well, and
       rise_us and fall_us are the worst of all steps.
     - settle bench at every corner
   * - S2
     - Mismatch samples ran only at 27 C and 3.3 V, where the trim is done, so the drift
       of a trimmed offset with temperature and supply was never measured.
     - serious
     - After the trim at 27 C and 3.3 V, each typical-corner sample is also measured at
       -20 C, 85 C, 3.0 V and 3.6 V, and the signed error of largest magnitude is reported.
     - midcode bench, ``drift_error_mv`` (row midcode_drift_mismatch, ten samples)
   * - S3
     - With binary-grouped trim pairs the 31 to 32 step swaps 63 unit pairs, so its
       mismatch sigma is about eight times a unit's and about one part in five could
       exceed 0.55 mV.
     - serious
     - Still open after three thermometer attempts. The second, a decoder of its own
       behind the six trim shifters, gave 0.537 to 0.538 mV on the samples where it ran,
       but ngspice could not solve the trim and mid-code benches' operating points at
       several corners and samples with it, so it was withdrawn and the binary grouping
       is back. The third, behind static trim shifters, is T1.
     - trim bench, row trim_step_mismatch (ten samples), listed in ``signoff/pending``
   * - C1
     - A search deck with only the array, bias and buffer and a whole-circuit deck draw
       different mismatch for one seed, because the kit draws it per instance as the
       netlist is expanded. The trim found on one deck would then be applied to another
       part.
     - blocking
     - Every deck expands the bias, buffer and array first and in the same order (the
       buffer deck stops after the buffer). The midcode bench checks that order on every
       run and fails unless the untrimmed mid-code error of the block decks and the whole
       circuit agrees within 0.1 mV.
     - midcode bench, ``sample_agreement_mv`` on every corner and sample
   * - C2
     - Holding every probe of the trim search to 2 mV of 0.762 V makes span and step
       impossible to print, because codes 0 and 63 sit 16 mV away by design.
     - blocking as written
     - The 2 mV window holds at the chosen trim code only. A probe is held to the level
       that its code predicts. The thermometer-line check went with the withdrawn
       decoder.
     - trim and midcode benches (probe windows, row and column line checks)
   * - C3
     - With TRIM on VDDA levels a 1.2 V trim register reads as zero and draws crowbar
       current in the first VDDA gate.
     - serious
     - TRIM[5:0] are VDDD pins, lifted by six ``kalora_level_shifter`` cells inside the
       buffer ahead of the trim switches. Every bench drives them at VDDD levels through 500 Ohm.
     - function, supply, trim and midcode benches
   * - C4
     - The mid-scale step charges all 32 buses of the new row and the string's own
       capacitance, so an extracted bus of 80 fF would stretch it to about 1.35 us.
     - minor
     - The extracted bus is 24 to 26 fF (estimate 30 fF), a row line 30 fF (estimate
       80 fF), TAP_OUT 21 fF (estimate 50 fF), and the string's wiring adds 2.2 fF a tap
       to the rppd body's 3.6 fF. The settle bench runs on the extracted array.
     - settle bench on the extracted array at every corner
   * - T1
     - Trim bench and mid-code search with a thermometer decoder behind cross-coupled
       trim level shifters, at slow_hot, fast_hot, slow_cold and samples 5 to 8. A latch
       has three roots near its flip and mismatch moves the flip across the half-index
       point of the DC walk, so the walk stopped after 2 to 20 of 64 codes and fresh
       operating points fell back to transient ones.
     - serious
     - Six non-regenerative ``kalora_trim_shifter`` cells (hv nMOS on the pin against
       one 0.25 uA trim tail unit, inverter on VDDA) feed the static 63-line
       ``kalora_trim_decoder``, walked on one DC sweep at whole codes only, with fresh
       operating points at codes 0, 31, 32 and 63 held to the walk within 0.01 mV. Built
       and withdrawn: the shifters alone held their rails at the four corners and at sf,
       3.6 V, 1.08 V, but with the buffer and array the walk still stopped at typical and
       on nine of ten samples, and the mid-code search's operating point fell back at
       typical. Open, with the binary grouping behind the latching shifters in place.
     - trim bench at the four corners and ten samples (row trim_step_mismatch, listed
       in ``signoff/pending``); the fourth attempt's runs are in the design notes
   * - T2
     - Settle bench at slow_hot, 0 to 512, extracted array. The slewing pair's off device
       couples the tail's rise into TAP_OUT through its gate capacitance, so the tap
       overshoots and decays slowly and VOUT settled in 1.07 us against the 1 us stretch.
     - minor (stretch row)
     - The input pair at half its gate area (see V1), which cut the overshoot from 15.7 to
       4.0 mV and brought 0 to 512 to 0.70 us. The full-scale steps, set by the buffer's
       own slewing and settling, then missed 1 us at slow_hot, and the compensation went
       from 12 to 8.9 pF: 0.74 us rising and 0.76 us falling at slow_hot, with tap
       overshoots of 1.6 mV or less (clean-clone CI run of a7120aa).
     - settle bench at every corner, with TAP_OUT saved, printing the tap overshoot, its
       time and its decay for 0 to 256 and 0 to 512
   * - T3
     - Power-up with VDDA first and VDDD absent. Both pull-downs of every row and column
       shifter are off, both latch nodes rise with VDDA and every line goes high, so every
       switch is on, VDDA draws about 2 mA and VOUT sits near 0.8 V.
     - serious (beyond the specification)
     - A VDDD detector on VDDA that resets the latches to code 0 while VDDD is absent.
     - not built yet (a power-up bench with either rail first)
   * - V1
     - Shrinking the input pair by unit count. The trim step is 64 mV over the units a
       side, so 60 or 30 units give 1.07 or 2.13 mV, and the slew rate falls with them.
       Shrinking only L costs 6 to 9 degrees of phase margin, only W costs gm.
     - blocking as first written
     - 120 units a side, 30 uA and 12 pF kept, each unit's W and L scaled by the same
       factor (0.7 by 2.8 um for half the area), and the 63 trim pairs built from the new
       unit. The compensation then moved from 12 to 8.9 pF for the full-scale steps (T2).
     - loop bench at the four corners, trim bench at the four corners and ten samples,
       settle bench at every corner, all with the shrunk pair
   * - V2
     - VDDA on, code 1023 clocked in, then VDDD drops to 0 and returns on a 10 or 100 us
       ramp with RST_N low. A detector that only gates the lines releases them while the
       latches still hold code 1023, so VOUT goes to full scale for 1.2 to 16 us.
     - serious (beyond the specification)
     - The detector resets the latch nodes through one small hv nMOS in each shifter,
       driven at VDDA level, and RST_N is held low until VDDD is in range.
     - not built yet (a power-up bench with a VDDD dropout and return after code 1023)
   * - V3
     - Settle bench at slow_hot after the shrink. The array alone gives a tap time
       constant of 115 to 130 ns, so R_th times C_in (15 to 60 ns) is far too fast as a
       model term; what shrinks with the gate area is the overshoot.
     - minor
     - The model's settling uses (R_th(k) plus the switches) times (C_array plus C_in)
       and an overshoot term proportional to the pair's gate area, both fitted from block
       simulations.
     - model bench printing its settling for 0 to 256, 0 to 512 and full scale beside the
       fitted tap pole and overshoot; model tests with a known tap pole and overshoot
   * - V4
     - Power-up with VDDD absent. The TRIM pins are low too, so the trim reads code 0 and
       VOUT rests 13 to 20 mV below VREFL.
     - minor (beyond the specification)
     - VOUT is held to the level that trim code 0 predicts, within 2 mV.
     - not built yet (a power-up bench at typical and slow_cold)
   * - P1
     - Buffer at fast process, input 0.762 V. The nMOS cascodes' drains sit one output
       gate voltage up, so they had 0.14 and 0.21 V across them at 27 C and 0.09 and
       0.15 V at 85 C, in triode. The fold nodes differed by 4.3 and then 17.5 mV, the
       trimmed offset drifted by +0.42 mV from 27 C to fast_hot, and the loop gain fell
       to 77 dB.
     - serious
     - The gate levels of the output stage divided afresh. Sinks of 16u/4u units and
       nMOS cascode fingers of 5u/1u under the output nMOS's gate, the top mirror at
       42.4u/1u (four times its W/L) and the pMOS cascodes at twice theirs under the
       output pMOS's, every tail, trim tail and bias pMOS unit at 2u/4u with 2u/2u
       cascodes (four times the W/L at the same area), VCP from a 1u/2u diode and VCN
       from a 1u/4.5u one. The top mirror's Vsg at the branch current equals the output
       pMOS's, so the replica side's class-AB nodes sit on the output side's.
     - headroom bench at the four corners and the crossings (rows headroom_margin,
       class_ab_low, class_ab_high, fold_balance); loop bench (row loop_gain at 90 dB);
       model bench (row drift_nominal, 0.1 mV at typical 85 C, slow_hot and fast_hot)
   * - P2
     - Ten mismatch samples at 85 C. The trimmed offset's drift spread from -0.06 to
       +0.39 mV at typical and from 0.14 to 0.76 mV at fast_hot, falling by about
       0.02 mV per trim code.
     - serious
     - Split by runs with the kit's mismatch switched off on the unit trim pairs alone
       and on the sinks and top mirror alone (``make drift-split``). The trim pairs carry
       none of the spread, and the sinks and top mirror carry nearly all of it once the
       cascodes are saturated. The sinks were then drawn at 16 times their first area;
       the top mirror keeps its area, because at four times its area (L = 2 um) its Vsg
       no longer tracks the output pMOS's over temperature.
     - ``make drift-split`` (outside CI, in the design notes); the model bench prints
       drift_mv with trim_code on every sample; row inl_hot_mismatch_hot_corners
   * - P3
     - Trim bench over ten samples. The carry from code 31 to 32 swaps 63 unit pairs,
       and the largest step under mismatch exceeds 0.55 mV.
     - serious
     - A resistive trim DAC of 63 equal poly units on one auxiliary pair, switched by a
       six-level tree from static trim shifters.
     - trim bench: the Gray walk of whole codes with fresh operating points at codes 0,
       31, 32 and 63 at the four corners and ten samples, rows trim_step_mismatch and
       trim_fallbacks; trim_shifter bench at the four corners
   * - P4
     - Agreement bench. The transistor side was the array deck's levels fed into the
       buffer deck, the same block simulations that give the model its parameters, so
       the figure measured interpolation.
     - serious
     - One deck of the extracted array, bias and transistor buffer joined at TAP_OUT and
       the trim taps, lines driven through their source resistance, trimmed on that deck
       by the production procedure, solved at the 33 codes; the model takes that deck's
       trim code.
     - agree bench at typical, 27 C and 85 C (row model_agreement)
   * - P5
     - Model and transistors at fast_hot over ten samples. The sign-off ran the INL's
       samples at typical only, and two of ten samples gave 1.07 and 1.10 LSB.
     - serious (main figure)
     - The locked row inl_hot_mismatch_hot_corners runs the ten samples at slow_hot and
       fast_hot. With P1 and P2 fixed, the largest is below half an LSB.
     - row inl_hot_mismatch_hot_corners
   * - W1
     - The auxiliary trim pair of the trim DAC puts 15.75 uA on each fold node, so 40 uA
       sinks leave about 9 uA a cascode branch and cut off in slew.
     - serious
     - Sinks of ten bias units (50 uA) with the trim DAC.
     - headroom bench at the four corners (rows headroom_margin, class_ab_low,
       class_ab_high, fold_balance); loop and settle benches at the four corners
   * - W2
     - A unit trim pair's compression at 32 mV is about 0.26 %, far too small to give the
       drift's 0.02 mV per code. Current mismatch of the sinks and top mirror, referred
       through the main pair's gm, changes with temperature and no trim flat over
       temperature removes it.
     - serious
     - The split runs of P2, which confirmed it, and the larger sinks.
     - ``make drift-split``; row inl_hot_mismatch_hot_corners
   * - W3
     - Full-scale steps at slow_hot with the trim DAC. TRIM_SEL and TRIM_MID see about
       0.75 MOhm, and the auxiliary pair's gate-drain overlap kicks them apart during
       slew, leaving about 1 mV at VOUT when slewing ends.
     - serious
     - About 10 pF of MIM between TRIM_SEL and TRIM_MID.
     - settle bench at the four corners, which saves both nodes and prints their kick,
       its decay and what is left 2 us after each full-scale step
   * - W4
     - fast_hot at code 0 and slow_cold at code 1023. The top mirror and the pMOS cascode
       share the output pMOS's 0.67 V of source-gate voltage and need about 0.9 V, and at
       slow_cold, code 1023 the tail unit and its cascode share 0.73 V against the 0.8 to
       0.9 V they needed.
     - serious
     - As P1: the top mirror at four times its W/L, the pMOS cascodes at twice, and every
       tail unit and tail cascode at four times its W/L at the same area.
     - headroom bench at every corner and code and at the crossings; row loop_gain
   * - W5
     - Agreement and search decks with the trim DAC. If the decks leave out the trim DAC
       and its shifters, their draw order differs, and if the model runs its own trim
       search a residual near half a step picks the neighbouring code.
     - serious for the agreement row
     - The agreement deck hands its trim code to the model, and every deck expands the
       bias, buffer, trim DAC and array first, in that order.
     - agree bench (prints block_trim_code where the block decks would choose another
       code); the draw-order checks of the agree, model and midcode benches
