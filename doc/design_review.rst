Design review
=============

The plan was reviewed before design work by reading the specification and the plan and
working concrete cases through them by hand. No simulation was run for the review itself.
Each fault found is kept below with its fix and the bench or run that now covers it.
Rows R1 to R7 come from the first review, S1 to S3 from a second one.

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
     - 63 unit trim pairs at the main pair's current density, grouped by bit. A bit swaps
       its pairs' gates between string taps 0 and 32, so the step is a device ratio times
       32 mV and each pair's own offset drops out.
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
       signs); the midcode bench prints the residual. The model's INL terms are not built
       yet and are listed as pending.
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
     - Still open. Ten mismatch samples of the trim bench at typical give a largest
       step of 0.536 to 0.605 mV, four of them above 0.55 mV, so the case held. A
       thermometer decoder (one attempt, recorded in the design notes) did not converge
       at the hot corners and was withdrawn.
     - trim bench, row trim_step_mismatch (ten samples), listed in ``signoff/pending``
