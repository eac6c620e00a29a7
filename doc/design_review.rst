Design review
=============

The plan of the lane was reviewed before any design work by reviewers who had
only the specification, the plan and the locked limits. They worked concrete
cases through it by hand and ran no simulation. A second reading of the plan
added three cases (S1 to S3). Each finding below names the test or run that
covers it, and says plainly where that test does not exist yet. Every open
item also stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run, and status
   * - R1
     - high
     - The detector sat at a bit level for the operating point, so the offset
       loop started 36 mV away from the data mean and drifted through the
       whole compared window.
     - Every detector source holds its PRBS7 mean for the operating point and
       until the pattern starts. The offset loop covers 45 mV at the TIA
       output.
     - The lane bench prints the offset-loop differential at the start and
       end of its window and the change referred to the LA input
       (``offset_loop_change_in_mv``, under 1 mV). Covered at every corner the
       lane runs. The frontend bench does not exist yet.
   * - R2
     - high
     - A pass gate across the LA output left tens of mV of data at the slicers
       during calibration, so the trim search followed the data.
     - ``cal_en`` steers the LA output tail into a dummy pair at the common
       mode that shares the loads. The sequencer waits 200 ns after
       ``cal_en`` falls.
     - ``la_cal`` prints the slicer-input residual with data on and
       ``cal_en`` high. The run with four slicers at ss and ff and the logic's
       search on the model are not built yet (pending).
   * - R3
     - high
     - D1 and E0 were retimed 62.5 ps and 31.25 ps after their decisions,
       less than a StrongARM needs at ss, so bits landed a cycle late at one
       corner only.
     - Each stream is retimed 125 ps (data) or 93.75 ps (edge) after its
       decision, and every stream changes on ``clk_db``.
     - ``demux_r3``: slicer plus demultiplexer with 2 mV and 150 mV inputs,
       walking one on all 16 outputs, setup and hold slack of every retiming
       flop. Run at tt, ss and ff while designing (worst slack 9.9 ps at ff).
       Not a locked row.
   * - R4
     - medium
     - The split flops and the logic's capture sampled within a few ps of the
       data change.
     - ck4 and ck2 come from ``clk_d`` and sample mid-way between changes on
       ``clk_db``. Outputs change on the fall of ck2 and the logic captures on
       its rise.
     - ``demux_r4`` prints split-flop slack (worst 14.0 ps at ff) and the
       ck2-to-q for the flow's input delays. Run at tt, ss and ff while
       designing.
   * - R5
     - high
     - The model lacked the absolute delay from the bench clock to each
       sampling instant, so trained codes would miss the transistor eye.
     - The model reads that delay for every code, and the front end's
       absolute delay.
     - The lane prints the margins from its sampling instant to both eye
       edges. The model is not built yet (pending).
   * - R6
     - high
     - A bang-bang loop with five words of latency limit-cycles by about
       5.5 codes at 100 ppm.
     - At most two words of latency, fractional proportional step, integral
       path carrying the frequency offset.
     - Not built yet: logic and model (pending).
   * - R7
     - high
     - Binary code steps such as 31 to 32 flip several select bits, so the
       interpolator passes through arbitrary phases and the divider can slip.
     - 16 rotating unit cells with 2-bit Gray selects, so a code step flips
       exactly one select bit.
     - ``pi_r7`` steps 15/16, 31/32 and 63/0 through interpolator, clock
       buffer and divider and prints the clk_d and ck2 periods: 124.87 to
       126.44 ps and 499.96 to 501.45 ps over tt, ss and ff, inside
       125 +- 3 ps and 500 +- 3 ps.
   * - R8
     - medium
     - Noise at ss and 105 C with 20% larger passives reached about 2.9 uA,
       and referral to a floating source halved it.
     - Noise referred to a current source at the illuminated pad with both
       shunts in place, input gm 55 mS a side.
     - The signed-off noise bench and its known-answer tests are not built
       yet (pending). ``tia_noise`` gives 2.60 uA rms at ss as a design
       figure.
   * - R9
     - medium
     - Unequal loads on the data and edge clock buffers gave about 4 ps of
       skew, passed straight to the data samplers.
     - Both buffers drive equal loads: the edge side carries a dummy divider
       and dummy retimers.
     - ``clk_skew`` runs both interpolators and clock buffers with the lane's
       loads. Skew plus duty error reads 0.70 ps at tt, 2.23 ps at ss and
       1.37 ps at ff, so ss is over the 2 ps budget (open, pending).
   * - R10
     - medium
     - The CPU table left out the faults, and a serial run would take three
       times the CI target.
     - Faults aim at short benches, and benches run in parallel.
     - CI prints each bench's time. The lane prints its CPU seconds a bit,
       4.1 to 4.8 on the schematic, four times the plan's estimate, and the
       datasheet's CPU table uses the measured figure.
   * - S1
     - high
     - At power-up the select registers hold random values. With eight cells
       on I and eight on Ib the interpolator output cancels, ck2 never runs,
       and a synchronous reset of the select registers never takes effect.
     - The select registers take an asynchronous reset to a valid code, and
       the divider is released before the logic's synchronised reset.
     - Not built yet: the logic and its reset test run with ck2 stopped until
       the selects are valid (pending).
   * - S2
     - high
     - The trims are found with ``cal_en`` high, so the dummy pair's own
       offset is trimmed into every slicer and returns when ``cal_en`` falls.
     - The dummy pair is degenerated (32 fins, 1 kOhm a leg) so that a
       2-sigma dummy leaves well under 10 mV at the slicers.
     - ``la_oc`` reads 1.6 mV sigma at the slicers from a threshold
       sensitivity times the kit's sigma (no mismatch run). The offset bench
       that finds trims through the mismatched dummy pair is not built yet
       (pending).
   * - S3
     - high
     - Clock-path mismatch is budgeted at 4 ps but no run applies it, so
       jitter tolerance would be judged on matched clocks.
     - A fixed-seed mismatch run on both interpolators and clock buffers at a
       few codes, with the worst seed's delays given to the model.
     - Not built yet (pending).
