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
       capacitor and measures from cycle 350 on. Tones start at t = 0.
     - ``passband`` and ``stopband`` benches, which run outside CI and have not finished a
       run yet. The drift and pre-settle comparisons come with the step bench, which is not
       built yet.
   * - R3
     - Settling to 0.1% is 12 to 72 uV, below ngspice's default tolerance at 0.55 V.
     - medium
     - The settle bench runs with RELTOL 1e-5 and a 1 ns step limit, and takes the settled
       value 1 ns before the phase ends.
     - Known-answer test of the settling finder (RC of 50 ns at 345 ns, ``tests/measure``).
       The tenfold-RELTOL comparison is not run yet.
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
     - ``benches/ota_gain.sp`` (make target). The full-range crossing run is not run yet.
   * - R7
     - The folding sources and mirror bring the offset to 22.6 mV at 95 C before injection.
     - medium
     - Input devices of 40 um2 or more, folding sources and mirror of 80 to 120 um2.
     - Not built yet (OTA mismatch bench and model offset row).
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
