Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the
plan. They worked cases through it by reading and arithmetic, with no circuit simulation. A
second reading of the plan and the specification added four cases (S1 to S4). Every finding
below was taken into the plan, and no requirement or limit was eased. The last column names
the test or run that covers the case, or says that the part which brings it is not built yet
(those parts stand in ``signoff/pending``).

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Rounding every capacitor to whole units moves the gain by -0.83 dB at 15 kHz and
       -2.39 dB at 25 kHz, and no locked row sees it.
     - high
     - Each capacitor is whole units plus one remainder sized with the kit's area and
       perimeter terms. The synthesis script writes the realised values into the netlists.
     - Synthesis test of the realised list against the prototype, DC to 25 kHz within
       0.05 dB (``tests/design``).
   * - R2
     - No operating point sets the charge of the unswitched capacitors. From a cold start
       vout is 4.4 mV off at cycle 200, and a stopband reading at cycle 100 is 8 dB wrong.
     - high
     - Every whole-circuit transient starts from ``.ic`` on both plates of each unswitched
       capacitor. Tones start at t = 0 and rise with a raised cosine over 100 us, so the
       tone benches read from cycle 200 on.
     - ``passband`` (tt) and ``stopband`` (every corner) in CI, both starting from the rest
       charges. The note on tone-run length compares their figures with the 350-cycle runs
       (within 0.05 dB). The drift and pre-settle comparisons come with the step bench, which
       is not built yet.
   * - R3
     - Settling to 0.1% is 12 to 72 uV, below ngspice's default tolerance at 0.55 V.
     - medium
     - The settle bench runs with RELTOL 1e-5 and a 1 ns step limit, and takes the settled
       value 1 ns before the phase ends.
     - Known-answer test of the settling finder (RC of 50 ns at 345 ns, ``tests/measure``)
       and ``make settle-reltol``, recorded in the note on the settle bench tolerance.
   * - R4
     - The first stage samples the passive prefilter directly, and ota2 follows the node's
       0.8 us recovery, leaving 0.3 to 0.46 mV at 400 ns.
     - medium
     - The input buffer (inbuf) sits between the prefilter and stage 1.
     - ``settle`` (ota1, the first stage, behind the transistor inbuf) and the ``inbuf``
       phase-margin rows.
   * - R5
     - A model with the nominal prefilter differs from the transistors by up to 1.8 mV over
       100 samples at the extreme corners.
     - medium
     - The model takes the prefilter's R and C from a bench at the same corner.
     - Not built yet (model).
   * - R6
     - A full-range input step overshoots the range by 17% at vout and ota2.
     - medium
     - The step row uses 0.45 to 0.65 V. The OTA keeps 66 dB over 0.35 to 0.75 V and its
       gain is recorded out to 0.28 and 0.82 V.
     - ``benches/ota_gain.sp`` (make target). The ``settle`` bench steps the input over the
       full range and back at every corner, ss_cold included, and fails if an output leaves
       0.28 to 0.82 V.
   * - R7
     - The folding sources and mirror bring the offset to 22.6 mV at 95 C before injection.
     - medium
     - Input devices of 40 um2 or more, folding sources and mirror of 80 to 120 um2.
     - ``offset`` bench, project rows of 1.1 mV sigma for each amplifier at tt and ff_hot,
       both temperatures. The model offset row and the 200-sample run are not built yet.
   * - R8
     - The cheapest assignment and the ordering statement differ.
     - low
     - The search prints all twelve totals, the minimum and the built assignment. See S2 for
       the pairing that is built.
     - Brute-force cross-check in ``tests/design``.
   * - R9
     - The floating mux output kicks the next selected node by 20 to 60 mV.
     - low
     - The mux ties its output to vref when nothing is selected, and the register passes
       through no node between two codes.
     - ``benches/test_path.sp`` (make target). The toggling run against a quiet run is not
       built yet.
   * - S1
     - A settle bench that drives one OTA alone passes ota5 at 400 ns while, in the filter,
       ota5 follows ota3's exponential through c23 and needs about 535 ns.
     - medium
     - The settle bench runs the whole transistor circuit, so every OTA is driven by the
       transistor stages in front of it, and each time is taken from the phase's clock edge.
     - ``settle``
   * - S2
     - The plan paired the highest-Q poles with the far zeros, while the specification puts
       the zeros nearest those poles in the last section with them.
     - medium
     - The built assignment has the high-Q pair last with its nearest zeros. The search
       still prints all twelve totals and the extra capacitance against the minimum.
     - ``tests/design`` and ``design/report.txt``.
   * - S3
     - With a single strobe edge per load, a node change stays at no node and the test pin
       reads a plausible 0.55 V.
     - medium
     - A load is two rising sclk edges with sle high, the first deselecting and the second
       selecting.
     - ``benches/test_path.sp``. The logic bench check with sclk stopped right after a load
       comes with the logic bench.
   * - S4
     - The serial bit order was not stated, so a tester sending the other order reads ota5
       when it asks for ota3.
     - medium
     - Bit 3 is sent first and sdo is bit 3.
     - ``benches/test_path.sp`` loads the asymmetric word 1011. The logic bench check comes
       with the logic bench.

Review of the first cut
-----------------------

The first cut of every block was read as netlists, and its benches were rerun where a doubt
needed it. The whole filter already worked on transistors at tt. The findings below were taken
into this part of the work, and none eased a limit.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - M1
     - The test logic's XSPICE devices made ngspice cut trtol to 1, so the whole-circuit runs
       took hours and stayed out of CI.
     - high
     - The tone benches set ``xtrtol=3``, the default RELTOL of 1e-3 and a pivot threshold
       of 1e-5 (trtol 7 stopped two runs at a phase edge). RELTOL 1e-4 with trtol 7 was run
       once for comparison. The other whole-circuit decks set ``xtrtol=7``.
     - ``passband`` at tt and ``stopband`` at every corner in CI (tran_gain_5k, power,
       tran_atten_60k). The tolerance comparison is in the note on tone-run tolerance.
   * - V1
     - The settle bench never stepped ota1, and its release drove ota2 and ota4 to 0.99 V.
     - high
     - The scenario steps the input 0.35 to 0.75 V and back with held phases, prints each OTA's
       largest step beside the design's, and fails if an output leaves 0.28 to 0.82 V.
     - ``settle`` rows at every corner and both temperatures; the note on the settle bench.
   * - V2
     - The settle measure timed a pedestal and ramp shared by all five OTAs, not the OTA.
     - high
     - The band is 0.1% of the OTA's largest step, every window is judged against the OTA's own
       final course, and the drift is taken from held windows. The drift is the summing-node
       leakage of the off switches.
     - ``settle`` rows; the notes on the settle bench and on summing-node leakage drift.
   * - V3
     - The pending reason for settle_ota1 did not match its record.
     - medium
     - The rebuilt bench meets every settle row, so the row left the pending list.
     - ``signoff/pending``, restated from the records of the rebuilt bench.
   * - V4
     - The loop networks put the next stage on a biquad's first OTA, and the ADC capacitor on
       ota4.
     - low
     - The loop networks attach the next stage and the 1 pF ADC capacitor only where the stage
       netlists have them.
     - ``loop`` rows (pm_ota1 to pm_ota5) at every corner.
   * - V5
     - The input buffer's bench load was an unswitched capacitor, not the first-order section.
     - low
     - The inbuf bench loads the buffer with the section's own switches, c32 and c33, and the
       mux with the test buffer.
     - ``inbuf`` rows (pm_inbuf_low, mid and high); the note on the input buffer bench load.
   * - V6
     - No bench drove the selected mux, and testbuf.sp drove through a larger gate.
     - low
     - Every OTA has loop positions with its mux gate on into the enabled test buffer, the
       settle record puts each OTA on the test buffer around its largest step, and the testbuf
       bench drives through the mux cell.
     - ``loop``, ``settle`` and ``testbuf`` rows.
   * - V7
     - The settle script's window selection and worst pick, the loop range check and the
       buffer follow check were untested, and a phase high at the record's start was dropped.
     - medium
     - They moved into the measurement library, and a window open at the record's start is an
       error.
     - ``tests/measure`` (unequal windows in both orders, a phase already high, a value asked
       outside the record).
   * - N1
     - The OTA's folding branches carry 28 uA against a 40 uA tail, so a kick of about 10 mV
       empties one branch.
     - medium
     - A catch, off at rest, adds the same current to both folding nodes once one branch
       carries less than about half of the other. A larger folding current was tried first
       and cost 10 dB of DC gain. Each cascode still drops below 1 uA for the first 5 to 7 ns
       of a large kick (instead of 58 to 85 ns), which stays open in ``signoff/pending``.
     - ``ota_step`` and ``catch_rest`` (make target ``ota-step``), ``settle`` and ``loop``
       rows at every corner; the note on the OTA's folding current.
   * - N2
     - The first-order section samples its input half a period apart, which puts its zero at
       1 MHz.
     - medium
     - The section is kept as built. Its comments and the datasheet say what is built, and the
       model will take the continuous input at both phase ends.
     - step_agreement, with the model (not built yet).
   * - N3
     - The input buffer's gates load the prefilter by signal level.
     - medium
     - The prefilter capacitor is 4.60 pF, sized with the buffer attached. A bench prints the
       pole at 0.35, 0.55 and 0.75 V at every corner.
     - ``prefilter`` (make target); the note on the prefilter with the buffer. step_agreement
       comes with the model.
   * - N4
     - The input buffer was 1.64 mV low at tt and 95 C.
     - medium
     - Bottom mirror in moderate inversion, cascode replicas at the cascodes' density.
     - ``inbuf_follow`` rows of the project (inbuf_follow_error, inbuf_gain_error) at every
       corner; the planted fault inbuf_bottom_short.
   * - N5
     - The comment on the OTA's zero resistor said 2.2 kOhm.
     - low
     - Comment and note corrected to 4.5 squares, about 1.2 kOhm, with the zero near 29 MHz.
     - ``loop`` rows, unchanged resistor.
   * - N6
     - The test buffer took 1 to 2 us to wake after test_en.
     - low
     - Kick capacitors from the enable lines to the bias gates, and the datasheet gives the wait.
     - ``testbuf_wake`` (make target) at ss_cold, tt and ff_hot; the note on its wake-up.
   * - N7
     - The plan's offset gains were for another stage order.
     - low
     - The gains in the built order are 2, 2, 0, 2, 0 for ota1 to ota5 and 1 for the buffer.
     - ``offset`` rows of the project at tt and ff_hot, both temperatures; the model's offset
       check comes with the model.
