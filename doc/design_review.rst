Design review
=============

The plan of the lane was reviewed before any design work by reviewers who had
only the specification, the plan and the locked limits. They worked concrete
cases through it by hand and ran no simulation. A second reading of the plan
added three cases (S1 to S3), the review of the first transistor lane
added R11 to R16, the review of the trained lane and its corners added
R17 to R30, and the review of the stable front end, the flow and the model's
margins added R31 to R34, the review of the second lane's plan added
R35 to R39, and the review of the routed lane and its training added R40 to
R48. A check of the logic's input timing at its pins added R49. Each
finding below names the test or run that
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
       mode that shares the loads. The sequencer waits 1.02 us after
       ``cal_en`` falls (R12).
     - ``la_cal_prbs`` runs the LA into four clocked slicers with PRBS7 and
       ``cal_en`` high. With the slicer's kickback neutralised (R25) the
       slicer-input differential peaks at 0.051, 0.085 and 0.060 mV at tt,
       ss and ff and reads up to 0.049, 0.080 and 0.030 mV at the sampling
       instants, under the 0.5 mV aimed at, with a mean of 0.017 mV at most
       (``signoff sim`` at commit 4932435, schematic). The logic's own search
       under mismatch calibrates on the model and in the offset bench (S2).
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
     - ``sampling`` finds each slicer's sampling instant through
       interpolator, buffer and slicer by a swept data step at three codes,
       and prints the worst difference from the model's table
       (``sampling_error_ps``). At tt, ss and ff every instant lies within the search's 0.5 ps of the model's table (``signoff sim``, 2026-12-21), after the aperture was measured on a loaded buffer with the slicer's earlier decisions (it had read 4.7 ps at ss). The lane prints the model's margins at
       the applied code beside the deck's.
   * - R6
     - high
     - A bang-bang loop with five words of latency limit-cycles by about
       5.5 codes at 100 ppm.
     - At most two words of latency, fractional proportional step, integral
       path carrying the frequency offset.
     - The logic's loop has 1.5 words of latency, a proportional step of
       0.25 code and an integrator gain of 2304/65536 code a word. The model
       bench prints the peak sampling-phase error with 100 ppm alone (6.75,
       8.57 and 6.56 ps at tt, ss and ff) and with 0.4 UIpp at 4 MHz as well
       (8.21, 11.00 and 7.65 ps), with the worst clock-path mismatch seed, in
       the CI run at commit d88af07 (model). Both are over the 5 ps of dither
       and lag in the sampling budget at every corner (pending), while
       ``jitter_tolerance`` is met at every corner. The logic bench's jitter
       cases bound the peak at 5 ps on their own parameter sets (3.94 to
       4.91 ps in the same CI run).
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
     - ``noise`` reads 2.65 uA rms at the slicer input at ss, with each
       contribution, a 500 Ohm known answer and a check against ngspice's
       own total (CI run at commit 6cc89a4, schematic). The TIA's own
       devices give 2.16 uA, within the 2.5 uA that the budget gives the TIA
       (closed).
   * - R9
     - medium
     - Unequal loads on the data and edge clock buffers gave about 4 ps of
       skew, passed straight to the data samplers.
     - Both buffers drive equal loads: the edge side carries a dummy divider
       and dummy retimers.
     - ``clk_skew`` runs both interpolators and clock buffers with the lane's
       loads. Skew plus duty error reads 0.85 ps at tt, 2.27 ps at ss and
       0.99 ps at ff (``signoff sim`` at commit 93144b7, schematic), so ss is
       0.27 ps over the 2 ps budget. The buffer was
       not re-centred. The model takes each slicer's measured sampling
       instant at every code, so skew and duty error enter the jitter
       tolerance as measured. With threshold mismatch the worst of four
       seeds adds 1.44 and 1.81 ps of skew and duty change at tt, 3.13 and
       3.77 ps at ss and 1.00 and 1.23 ps at ff, and the jitter tolerance is
       judged with them (S3). In the CI run at commit 6cc89a4 the sampling
       budget closes as a sum at ss with 7.7 sigma left, and the model's
       estimate with every item at once leaves 14.4 sigma (closed).
   * - R10
     - medium
     - The CPU table left out the faults, and a serial run would take three
       times the CI target.
     - Faults aim at short benches, and benches run in parallel.
     - CI prints each bench's time. The lane prints its CPU seconds a bit,
       4.1 to 4.8 on the schematic, four times the plan's estimate, and the
       datasheet's CPU table uses the measured figure.
   * - R11
     - high
     - The TIA's nested path put its zero at 120 MHz and held the core gain
       near 21, so it lifted the whole band and detector plus TIA stayed
       2.5 dB down at 8 GHz at tt and 3.2 dB at ff.
     - The nested path holds the core gain near 3.5 below a 66 MHz zero,
       with its Gmz tail in triode so that the gain tracks the corner. The
       transimpedance rises about 1.8 dB against the detector's slow terms,
       and the TIA's closed-loop poles give the rest of the lift at 8 GHz.
       The zero did not move into the GHz range: every design with the zero
       above 1 GHz was worse (see the design failures).
     - ``tia_ac`` at tt, ss and ff: detector plus TIA +0.74, +0.37 and
       -0.81 dB at 8 GHz against low frequency, peaking 1.33, 1.28 and
       0.98 dB. ``tia_noise`` at ss, output at the slicer input: 2.88 uA rms.
       The lane at every corner in the CI run of 2026-12-21 has 0 errors in 264 bits with the new TIA.
   * - R12
     - medium
     - The sequencer waited 200 ns after ``cal_en`` fell, 1.3 time constants
       of the offset loop's slowest corner (1.06 MHz at ss).
     - OFFSET_WAIT defaults to 512 words (1.02 us), more than five time
       constants.
     - The logic bench's case ``trims_after_wait`` checks that the trims
       hold from calibration to the end of a locked run, with 1038 ns from
       ``cal_en`` falling to the first code move. ``la_settle`` at commit
       93144b7 reads 255 ns at ss, so the default wait covers 4.0 time
       constants, not five. A default of 640 words failed two of the logic
       bench's jitter cases (design failures, "Offset wait of 640 words"),
       so it stays at 512 (pending ``la-settle-wait``).
   * - R13
     - high
     - The lane took its codes and eye from the jitter-tolerance run, whose
       code turns through all 64 codes every 1.25 us at 100 ppm.
     - The lane bench trains the lane in a model run of its own under the
       deck's conditions (0 ppm, no jitter, aggressor on, the deck's pattern
       and clock phase, no input noise) and applies the code averaged over
       its last 64 words.
     - The lane bench prints the model's margins at the applied code
       (``model_margin_early_ps``, ``model_margin_late_ps``) beside the
       deck's, and ``eye_agreement_pct`` on that run's eye. In the CI run of 2026-12-21 the deck read 27.1/29.7, 23.1/27.4 and 27.3/31.9 ps to the early and late edge at tt, ss and ff against the model's 29.5/30.0, 28.8/30.2 and 29.4/31.6, and the eye heights agree within 0.93, 6.16 and 0.56%.
   * - R14
     - high
     - The lane deck costs 66 to 75 CPU s per ns, and each lane and model
       run repeats its block stage.
     - The compared window starts at 4 ns instead of 6 ns: in a tt lane run
       the supply was within 2 mV of its steady ripple and the clock
       buffers within 0.3 ps of their steady phase by then, and the offset
       loop starts settled. The deck is 22 ns long instead of 24 ns.
     - CI prints each bench's time, and the CPU table below is taken from
       the CI run. The deck now runs 22 ns, and its CPU time and the block stage's are in the datasheet's CPU table.
   * - R15
     - medium
     - A bit-order slip shared by the RTL and the model would lock on the
       model and read no errors on the deck while scrambling every ck2 group
       in silicon.
     - The lane bench feeds the deck's 16 outputs at each ck2 rise through
       the Verilated logic in manual mode at the applied code and trims.
     - The lane bench prints ``replay_locked``, ``replay_errors`` and
       ``early_late_agree``. In the CI run of 2026-12-21 the checker locked with no errors at every corner. The early-late votes agreed in sign at tt, not at ss or ff: the edge slicers on the deck voted about 2 ps from the data slicers' instant (later at tt and ff, earlier at ss), read bit by bit against the deck's own slicer input. The block stage now measures that shift on a limited crossing and the model applies it (design failures, "Edge slicers vote away from the data slicers' instant"). With it, ``signoff sim`` of the lane bench at tt, ss and ff (2026-12-21, schematic deck, model training run) reads the checker locked with no errors and the votes in agreement at every corner: deck and model -5 and -687 at tt, +62 and +547 at ss, +113 and +223 at ff. The agreement at tt rested on a count near zero, because the net count moves by about 45% of the transitions per ps of timing and the model's front end put its crossings 1.1 to 1.7 ps ahead of the deck's. The model now delays its rising and falling transitions to the lane's own crossings, and ``signoff sim`` of the lane bench at tt, ss and ff at commit 83d632b (2026-12-23, schematic deck, model training run) reads the votes in agreement at every corner: deck and model -21 and -186 at tt, +14 and +176 at ss, +87 and +730 at ff.
   * - R16
     - medium
     - ``tia_noise`` took its output at the TIA, leaving the LA out, so a TIA
       change could cross the 3 uA limit at the slicer input while the bench
       still read under it.
     - The signed-off noise figure is taken at the slicer input.
     - ``tia_noise`` prints both: 2.60 uA rms at the TIA output and 2.88 at
       the slicer input at ss after the R11 change, the second watched
       during that change. The signed-off noise bench is not built yet
       (pending).
   * - R17
     - critical
     - The TIA's shunt loop had 9.7 degrees of phase margin at ff (20 at
       tt, 44 at ss) and 2.4 at ff with passives at 1.2, hidden in
       ``tia_ac`` by the detector's 15 GHz double pole. A 20 uA step with a
       15 ps edge into the pads at ff rang at 23.6 GHz, and the active
       feedback to node 1 had a loop gain of -50 dB.
     - The active feedback to node 1 is a 24-fin nmos pair biased by the
       output common mode, whose local loop around stages 2 and 3 splits
       the node 1 and output poles. The node 1 common-mode inverters are
       12 fins instead of 40, the zero-nested path's pole sits at 145 MHz,
       and stages 2 and 3 sit on tails from the constant-gm line.
     - ``tia_loop`` (Tian's double injection on the TIA with detector, pads
       and the LA's load, every other loop closed) prints each loop's gain
       and margin. Its least margin, over the differential loop, the same
       with a second LA on the outputs and the common-mode loop, is the
       project's row ``tia_phase_margin`` (at least 45 degrees): 60.3,
       70.5 and 52.8 degrees at tt, ss and ff (CI run at commit df4b274,
       schematic). ``make crossed`` runs it at the four crossings and
       ``make wireloads`` with the wire loads doubled. ``tia_step`` prints
       the overshoot of a 20 uA step with a 15 ps edge at the pads and the
       TIA's own peak, 6.0 dB at 22 GHz at ff against 15.8 dB before.
   * - R18
     - high
     - The supply that the model replays comes from a deck in which the
       interpolators and clock buffers are one DC sink and the slicers,
       divider and demultiplexers are absent.
     - The replayed supply from block currents measured on transistors, or
       from a deck with every block on transistors, checked against the
       lane deck's die supply.
     - The block stage's lane start deck runs the whole lane on
       transistors at code 0 and trims 0 for 4.5 ns under the lane deck's
       pattern, clocks, supply network and aggressor (about 170 CPU s at
       tt). Its die supply and lane current feed ``supply.sp``, which drives
       the network alone with that current, its last word repeated, to
       26 ns, so the ring's decay carries on in the replay. The lane bench
       prints ``supply_max_diff_mv`` and ``supply_pp_diff_mv`` over the
       compared window, rows of the project's configuration within 1 mV:
       0.28, 0.12 and 0.59 mV and +0.21, +0.00 and +0.43 mV at tt, ss and
       ff (``signoff sim`` of the lane bench at commit 83d632b, schematic
       deck against the model), against up to 1.02 mV at tt before.
   * - R19
     - high
     - Only the eye height is compared with the transistors, while the
       jitter-tolerance estimate rests on time margins: at ss the model's
       eye is 0.95 UI against 0.81 UI on transistors.
     - Eye width and the margin to each eye edge compared with the deck,
       and no time margin credited that the transistors do not show.
     - The lane bench folds each data slicer on its own clock (R30) and
       prints its margins on the deck and on the model. The model's edges
       led the deck's because the step decks hold the slicers still, and
       clocked slicers load the LA more; the model now delays rising and
       falling transitions until its slicer-input crossings meet the lane
       start deck's (design failures, "Model's slicer-input edges ahead of
       the lane's"). ``signoff sim`` of the lane bench at commit 83d632b
       reads every margin difference within 1.46 ps and every width
       difference within 1.15 ps at tt, ss and ff. The jitter run takes each
       positive gap off that slicer's margins (``model/margin_gaps.txt``,
       from the same runs).
   * - R20
     - high
     - The logic cannot close timing at the slow corner with the 5% derate
       (the early-late vote is a 32-step chain, the loop update sits in one
       word cycle, the word clock merges with a slot flop).
     - A population-count vote, the registered integral in the proportional
       path, a kept divider flop for the word clock and a two-cycle
       constraint on the crossing.
     - The vote is a population count of each ck2 group's up and down
       masks, the first three groups counted in the capture and carried
       across with the word, the last one from the captured word; the loop
       forms every register for both signs of the vote from registers alone,
       with the step on the registered integral; the sweep score, the
       checker's count and the calibration balance are registered; the word
       clock toggles on its own flop into a kept BUFx4, and the registers
       that cross into it load on the fall of ck2. ``make flow`` at commit
       ed9f638 (extracted routed layout, one corner loaded at a time, 5%
       derate) reads setup slack +0.024 ns slow and +0.132 ns fast, hold
       slack +0.053 ns and +0.021 ns, and no unconstrained endpoint. The
       KLayout markers went from 149 to 2 on the flow files of commit
       0dc84d2. That run had a run-time LEF with the deck's M4, M5 and V1
       rules, a power grid up to M5 without M6, and signals on M2 to M5, and
       read setup slack +0.022 and +0.131 ns and hold slack +0.051 and
       +0.021 ns. The two markers left lay inside the kit's DFFASRHQNx1
       cell; with only falling-edge flops and a synchronous reset the flow
       reads none (R42).
   * - R21
     - high
     - The sign-off takes about two hours on 8 cores, 85 to 90% of the lane
       deck's CPU is device evaluation, and KLU was not used.
     - KLU in every transient and ac deck (not in .noise), a device budget
       for each block with the lane at 1,500 devices or fewer, and block
       decks with fewer transients.
     - KLU is in every transient and ac deck except those that run .noise
       and the offset bench's nodeset decks, which ngspice 45 aborts under
       KLU. On the typical lane bench run before and after side by side
       (2026-12-21, the earlier circuits, schematic) every figure of the lane
       deck is the same to its last digit (0 errors in 264 bits, 292.249 mV,
       0.907011 UI, 0.701723 pJ/bit), the deck took 78.1 against 88.7 CPU s
       per ns (0.88) and its operating point 190 against 631 iterations; the
       block stage's trim thresholds at negative codes moved by up to
       0.57 mV (pending ``trim-search-start-state``). The slicer went from
       123 to 66 devices and the lane from 1,907 to 1,679 (``make devices``);
       the lane bench at commit 9ec3003 (``signoff sim`` at tt, ss and ff,
       schematic) holds every row with 0 errors in 264 bits and takes 2.04,
       1.91 and 2.02 CPU s a bit, with the block stage at 349, 326 and
       559 CPU s. A demultiplexer of 90 devices on dynamic latches lost the
       operating point at ff and at ss, 0.665 V and -20 C, so the lane stays
       over its 1,500 devices. The block decks are plain ngspice files
       under ``benches/blocks``; the edge deck's search runs one transient
       fewer, and the trim, clock, aperture and delay decks are already at
       the fewest transients that their settling and resolution allow
       (pending ``review-r21``).
   * - R22
     - high
     - The bias was a plain mirror of the bench's 20 uA through 2-fin
       devices, so the CML gains followed the resistors (at ss with passives
       at 0.8 the LA gain fell to 4.9 dB, the eye to 51.6 mV and the noise
       at the slicer input rose to 4.44 uA), and the whole lane found no
       operating point at ss, 0.665 V and -20 C.
     - A constant-gm core and a constant-swing replica with start-ups that
       act at DC (see R27). The cold operating point failed on the slicers'
       trim NAND stacks, whose middle nodes sat between two off devices at
       code 0; each now has a pmos to vdd gated by the cell's sign input.
     - ``biasop`` and every front-end bench print each line's current a fin
       and stop under 4 uA; ``bias_startup`` ramps the supply over 1 us;
       ``lane_op`` finds the whole lane's operating point, and ``make
       crossed`` runs both at the four crossings. At ss with passives at 0.8
       the input noise at the slicer input is still 3.32 to 3.42 uA against
       3 uA (pending ``crossed-rc-low``), and the LA gain spreads 15.9 dB
       over the seven corners (pending ``la-gain-spread``).
   * - R23
     - medium
     - The model's tests pass with the crossing slope doubled and the
       clock delay's supply sign flipped.
     - Known-answer tests for the slope, the clock shift, the stream map and
       the analysis, with the lane sources in the test build.
     - The bench ``model_tests`` runs the model's tests, and the row
       ``model_test_failures`` holds their failures at 0. The faults
       ``slope_doubled``, ``clock_supply_sign``, ``stream_word_order``,
       ``stream_edge_swap`` and ``eye_fold_step`` each failed that row in a
       faults-only ``signoff run`` of these entries. A whole sign-off run
       with them has not been made yet.
   * - R24
     - medium
     - The documents give one figure from several runs under a date alone,
       and the datasheet is 1,549 lines, a quarter of it run history.
     - Each figure from one named run, the datasheet as a reference manual.
     - The datasheet's results are tables, each naming the one run that
       made its figures, with a column for whether a figure comes from the
       model, the schematic or the extracted layout. The history went to the
       design failures and the budgets' arguments and breakdowns to the
       section below (closed).
   * - R25
     - medium
     - The slicer has no kickback isolation (2.0 mV differential and 25 mV
       common-mode kick at ff), and the trim reference is one fin with its
       gate at vdd.
     - Kickback isolation or neutralisation, the trim reference from the
       bias.
     - Two devices with their gates on the inputs and their drain and
       source on the opposite integrating node cancel the differential kick:
       ``slicer_tran`` reads 0.55, 0.52 and 0.62 mV differential at tt, ss
       and ff, and 24.1, 15.7 and 35.1 mV common mode, which the added
       capacitance raises (``signoff sim`` at commit 4932435, schematic).
       The trim reference takes its gate from the constant-swing line vbs_la
       through a new slicer port, and the block stage's trim deck reads
       -40.1 to +38.8, -40.6 to +41.4 and -40.3 to +40.1 mV from code -31
       to +31 at tt, ss and ff (``signoff sim`` of the model bench at commit
       4932435, schematic).
   * - R26
     - critical
     - A capacitor across the feedback resistors cannot give 45 degrees at
       ff and keep ss flat, because the self-biased inverter stages' gain
       follows process, temperature and the resistors, and Rf times Cf is
       largest at ss.
     - No capacitor across the feedback resistors. Saturated tails and a
       replica-regulated ground under stages 2 and 3 were tried and failed
       (the design failures); the kept compensation is the active feedback
       of R17, whose gm follows the corner as the core's does.
     - ``tia_loop`` at tt, ss and ff in CI, and at the crossings in ``make
       crossed`` (R17). ``tia_ac`` reads detector plus TIA within 1 dB at
       8 GHz and peaking at most 1.5 dB at tt, ss and ff.
   * - R27
     - high
     - A constant-gm current near weak inversion grows with temperature and
       would shrink the LA's limited swing by a third at -20 C; zero current
       is a valid solution of a constant-gm loop; with the tails at zero the
       TIA still runs, so ``tia_ac`` would report the wrong circuit.
     - The TIA's tails and the LA's gain stages and error amplifier take
       constant-gm lines; the LA's output stage, dummy and subtractor and
       both interpolators take constant-swing lines, whose current is a
       fixed fraction of the supply over an on-chip resistor. Core devices
       have 64 fins or more and mirrors 16 or more, and each loop has a
       start-up device that conducts only while the loop is off.
     - ``bias_startup`` at the seven corners: every line within 1% of its
       final current by 1 us of a 1 us supply ramp (``signoff sim``,
       2026-12-21). With each loop held off in a DC deck the start-up
       devices drive 52 to 106 uA into the constant-gm loop and 28 to 58 uA
       into the constant-swing loop, so zero current is no DC solution. The
       offset bench draws every bias device's threshold (5.08 mV after trim
       at tt). ``la_cal`` reads at least 256 mVpp of LA swing at every
       corner. The TIA's and LA's tails print their currents in every
       front-end bench.
   * - R28
     - high
     - The first device budget miscounted the demultiplexers, and an
       all-transistor supply deck in every block stage would add about 80
       CPU minutes.
     - A budget for each block, and the replayed supply from block currents
       or an all-transistor deck, whichever costs less.
     - The device budget stays open (pending ``review-r21``). The replayed
       supply comes from a 4.5 ns lane deck in the block stage, about
       170 CPU s a corner against the 80 CPU minutes of a lane-length deck
       in every block stage (R18).
   * - R29
     - high
     - The two-cycle crossing is easy to declare wrongly, and placement may
       remove the buffer that carries the generated clock.
     - The generated clock on a kept flop or a dont_touch buffer, setup and
       hold multipliers only on the slot-3 registers, zero unconstrained
       endpoints.
     - The SDC declares the word clock on the kept buffer's output, finds
       the 70 crossing registers by their clock pins and stops if it finds
       another count, and puts -setup -start 2 and -hold -start 1 on them
       alone. The flow bench prints the unconstrained endpoints and fails
       on any (0 at commit ed9f638). The word clock's tree reaches its
       registers about 400 ps after ck2 reaches its own, and with the
       crossing registers loaded on the rise of ck2 the zero-cycle hold
       check failed by that skew (-0.258 ns slow, -0.135 ns fast at commit
       6cc89a4). They now load on the fall of ck2, which puts the check half
       a ck2 cycle after the word clock's edge: ``make flow`` at commit
       ed9f638 reads +0.053 ns slow and +0.021 ns fast for every hold check
       and +0.200 and +0.212 ns for the crossing's own (extracted routed
       layout). With
       the crossing's exception dropped from the SDC (a planted copy, 2
       threads) the slow corner's setup slack read -0.003 ns, because the
       flow's repair nearly closed the crossing in one ck2 cycle, and with an
       output delay of four fifths of the word period the flow's own report
       read +0.004 ns, the likely cause, not traced, being the word clock's
       source latency on an output port's capture clock. The layout fault is
       ``input_delay_typo``, the demultiplexer's 48.1 ps typed as 481 ps: on
       the routed layout of commit 5353a54 the slow corner's setup slack
       reads -0.315 ns under the faulted SDC (OpenSTA alone, without a rerun
       of the flow), and the fault's own flow run in the CI run at commit
       6cc89a4 read -0.284 ns.
   * - R30
     - high
     - The margin comparison folds one eye over both data slicers at one
       instant, so D1's own clock and the ripple never enter.
     - Each data slicer folded on its own clock crossings over the whole
       window, margins compared in ps within 2 ps.
     - ``lanemeas slicers`` folds each data slicer's eye on every crossing
       of its own clock (``clk_d``, ``clk_db``) plus the aperture over the
       256 bits of the compared window, on the deck and on the model's
       applied run, and the six differences are rows of the project's
       configuration at tt, ss and ff, all met at commit 83d632b (R19).
   * - R31
     - high
     - ``tia_loop`` read the phase margin as 180 degrees plus the continuous
       phase at the last falling 0 dB crossing, never wrapped, so at ff with
       passives at 1.2 and 20 fF more on each TIA output the active loop
       passed at 409 degrees.
     - Every 0 dB crossing judged, its phase wrapped against the loop's sign
       at low frequency, the least margin taken, and a margin outside -180 to
       180 degrees an error.
     - ``lanemeas loop`` reads each margined loop's wrdata table, and its
       known-answer tests read a three-pole loop at 58.2 degrees and an
       unstable one at -33.7 degrees, each also with its sign flipped, and a
       loop whose sampled phase steps by 360 degrees at 44.0 degrees, each
       within 1 degree of its formula, where the old reading is 180 to 360
       degrees off. ``signoff sim`` of ``tia_loop`` at tt and ff read the
       same least margins as before (60.33 and 52.80 degrees, commit
       3f1e09f, schematic). At the 20 fF condition the active loop reads
       49.1 degrees, but its phase rises about 150 degrees through a 33 dB
       peak near 17.5 GHz, so the broken loop has right-half-plane poles
       there and its margin is no stability verdict. ``tia_loop`` therefore
       also kicks the closed TIA with 20 uA for 5 ps and fails if its
       ringing grows: the largest ratio of successive peaks reads 0.062,
       0 and 0.081 at tt, ss and ff, settling to 1% in 116, 173 and 85 ps
       (commit f235d70, schematic), and 0.109 at 21.6 GHz at the 20 fF
       condition (scratch run of the same measurement).
   * - R32
     - medium
     - The TIA's least margin at ff falls about 0.5 degree a fF of output
       load, and the lane top's inter-block nets carried only a local wire
       load.
     - Each inter-block net carries its route as an RC section from a
       floorplan, doubled by ``make wireloads``; the TIA keeps 45 degrees
       with its route doubled at every corner.
     - The datasheet's floorplan sets each route's metal and length, and
       the route cell places it as a pi section from the flow platform's
       layer figures, in the lane top, in the block stage's fragments and in
       ``tia_loop``. ``make wireloads`` doubles every route with the local
       loads. ``tia_loop`` with the route reads 59.69, 69.99 and 52.19
       degrees at tt, ss and ff, and 58.97, 69.40 and 51.57 with the route
       and the local loads doubled (``make wireloads`` narrowed to
       ``tia_loop``, commit 985c796, schematic). The clock route's
       capacitance slowed the clock edge at the slicers at ss from 10.5 to
       23 ps and stopped the lane bench's aperture deck, so the clock
       buffer's drivers were doubled (design failures, "Clock edge through
       the route"). With the routes the lane bench meets every row at tt, ss
       and ff: 0 errors in 264 bits, eye heights of 327.8, 270.9 and
       347.5 mV, energies of 0.72, 0.53 and 1.06 pJ/bit, and margin
       differences within 1.35 ps (``signoff sim`` at commit d7af212,
       schematic).
   * - R33
     - high
     - The lane bench could not run at ss, 0.665 V and -20 C: the block
       stage's aperture deck stopped on its clock-settling check, so the
       lane's PRBS had never run at the cold slow crossing, and the 2x
       wire-load lane at ss had no figure.
     - The aperture deck lets the replayed clock settle before its test
       edge, and the lane bench runs at every crossed corner.
     - The replay started the clock buffer from its operating point at the
       interpolator's mean output, away from its bias under the full swing.
       The aperture and edge decks now start the buffer from the bias that
       the clock deck measures at the replayed period's start, and the
       fourth rise reads 125.018 ps at tt and 124.997 ps at ss_cold (commit
       73af50a, schematic). ``make crossed`` runs the lane bench at the four
       crossings and tables its errors, bits, eye and data-slicer margins in
       ``doc/crossed_corners.txt``: 0 errors in 264 bits at each, eyes of
       305.4 mV and 0.925 UI at ss_cold, 219.6 mV and 0.903 UI at ff_hot,
       107.7 mV and 0.824 UI at ss_rc_low and 399.6 mV and 0.965 UI at
       ff_rc_high, and the least data-slicer margin 23.9 ps (D1's late edge
       at ss_rc_low; ``make crossed`` at commit d7af212, schematic). With every wire
       load and route doubled the lane at ss now stops later, on the
       aperture search under the slower clock edge (pending
       ``wireloads-ss-lane``).
   * - R34
     - medium
     - ``la_settle`` stopped at ff and at four crossed corners about 30 ps
       into ``cal_en``'s rise, the time step collapsing at the constant-gm
       core's gate, and the logic's default wait covers 4.0 offset-loop
       time constants at ss.
     - The cause found and mended in the circuit if it is one; the default
       wait covers five time constants at the slowest corner.
     - The stop was numerical and in the bench. The kick start-up carried
       about 1.8 pA through the edge, the stop stayed with the bias core
       replaced by ideal sources on its four lines, and it needed the LA
       output stage's cal switches and second-order gear; with the clock
       held high the slicers' operating point sat on their latches'
       balanced point, which broke the trapezoidal rule and short gear
       steps. The bench now starts the slicers decided, integrates with the
       trapezoidal rule and writes ``cal_en``'s edges in 5 ps pieces, and it
       runs at tt, ss, ff and the four crossed corners (``signoff sim`` at
       commit a094965, schematic). Its row ``la_offset_wait`` reads the
       wait from the logic's register reset: 13.7, 4.02 and 25.3 time
       constants at tt, ss and ff, so ss stays open (pending
       ``lane:spec:la_offset_wait``).
   * - R35
     - high
     - Lane A beside B compared with B "quiet" (constant photocurrent, clocks
       running) cancels almost all that B draws from the shared supply, so
       the figure would be the pad coupling and numerical noise.
     - The reference is lane A alone at the same codes, and a third deck
       releases B from reset inside A's window.
     - The pair bench's alone deck and its crosstalk rows
       (``pair_eye_fall``, ``pair_eye_shift_agreement`` and the four margin
       rows) at tt, ss and ff in ``make pair``, outside CI. A's eye height
       falls by 0.82, 0.98 and 0.96% at tt, ss and ff (``make pair`` at
       commit 65b0587, schematic). The reset-step deck runs,
       but the lane's reset holds only the divider, so B's current moves by
       less than 0.3 mA at its release and the 10 mA step of this finding is
       not produced (pending ``pair-power-step``).
   * - R36
     - high
     - B as A's PRBS7 started half a period later is A's sequence shifted by
       63 or 64 bits, one alignment of 127, and the sign of the result can
       flip between the two readings.
     - The model sweeps B's offset over 127 bits at 8 phases within the UI,
       and the deck runs the worst alignment.
     - ``lanemodel pair-sweep`` in the pair bench prints the worst and best
       alignment and their spread (0.21, 0.40 and 0.16 mV of A's model eye
       height at tt, ss and ff, model on the schematic's
       parameters, same runs as R35), and the decks run the worst. Its
       pick of the worst and best is a model test.
   * - R37
     - high
     - The model's 20% check on the eye height cannot see a crosstalk of a
       few mV, and a 0.5 ps margin shift hides in the 2 ps margin tolerance.
     - The model's change from A alone to A beside B is compared with the
       deck's.
     - Rows ``pair_eye_shift_agreement`` (30% of the deck's change or 1 mV,
       the larger) and ``pair_d0/d1_margin_early/late_shift_diff`` (0.5 ps)
       at tt, ss and ff in ``make pair``. The model test of the coupled eye fails with the coupled
       current removed (fault ``coupling_removed``).
   * - R38
     - medium
     - The pad-coupled current enters at A's pad and bypasses the detector,
       so sending it through the detector's response understates it by about
       1.6 times at 8 GHz.
     - A block-stage deck measures a current step at the pad with the
       detector's impedance in place and its sources at their mean, and the
       model uses that response.
     - The pair's block stage measures the step into each pad at the TIA
       output and the slicer input. The model adds the coupled signal at
       the TIA output ahead of the LA stages, because the LA limits it with
       the lane's own signal, and takes the coupling capacitance as part of
       the pad load. Covered by the agreement rows of R37.
   * - R39
     - medium
     - One 100 Ohm clock source loaded by both lanes' interpolators adds 1 to
       2 ps of delay and 2 to 4 ps of edge time against the block stage's
       table.
     - Each lane takes the I and Q clocks through its own 100 Ohm.
     - The pair deck's netlist (``benches/pair.sh``, function ``pair_deck``)
       places ``Rip_a`` to ``Rqn_a`` and ``Rip_b`` to ``Rqn_b`` from the
       same four sources.
   * - R40
     - critical
     - Training is fragile. Under the specified jitter and +-100 ppm some
       jitter start phases end failed with ``prbs_errors``, and without
       jitter the sweep finds no lock point at +200 and +300 ppm. The
       sequencer has no way back from a failed check.
     - The cause is found and mended in the logic: the sweep finds its lock
       point from -300 to +300 ppm, the PRBS check starts only when the loop
       tracks, and a failed acquisition retrains from the sweep a bounded
       number of times, counted in a status field.
     - Causes in the design failures ('Acquisition lost at some jitter
       phases and past 150 ppm', from a tracing build of the model). The
       sweep steps one code a word and stops at the first lock point, the
       loop pulls in on its proportional path for 64 words, the check waits
       for four tracking windows, and RETRY_LIMIT (3) retries are counted in
       TRAINING. The model bench's jitter run (8 phases of each sign) and
       the row ``acquisition_range`` (50 ppm steps to 300) at tt, ss and ff,
       the row ``jitter_retries``, ``make jitter-phases`` (48 phases of
       each sign at tt and ss), and the logic bench's cases
       ``retry_after_check``, ``retry_after_sweep``, ``retry_exhausted``,
       ``retry_limit_zero``, ``acquire_plus_300ppm``,
       ``acquire_minus_300ppm`` and ``lock_jitter_minus``.
       In the CI run at commit e90775f the model bench reads error rates of
       4.1e-178, 4.5e-37 and 7.3e-266 at tt, ss and ff, every run locks
       without a retry within 5.11 us, and the acquisition range reads
       300 ppm each way at every corner (model on the schematic's
       parameters); the logic bench's 15 cases pass. ``make jitter-phases``
       at the same commit locked all 96 runs of tt and of ss without a
       retry (``doc/jitter_phases.txt``).
   * - R41
     - medium
     - The offset loop's wait covers 4.02 time constants at ss against five.
     - With R40 mended, the default wait covers five time constants at ss.
     - OFFSET_WAIT resets to 640 words, and ``la_offset_wait`` reads
       17.1, 5.02 and 31.6 time constants at tt, ss and ff (CI run at
       commit e90775f, schematic). Every logic bench case passes with it,
       the jitter cases among them.
   * - R42
     - medium
     - The routed logic keeps 2 KLayout markers (V1.S.4) inside the kit's
       DFFASRHQNx1, and the kit's rising-edge flops carry one each under its
       deck.
     - Only flops clean under the kit's deck are placed.
     - Every register is a falling-edge flop (DFFLQx4) clocked from an
       inverter at the root of ck2 and of the word clock, with a synchronous
       reset, and the flow keeps the rising-edge, set-reset and latch cells
       out of synthesis and fails if any other flop is placed. Cut out of
       the kit's GDS alone, the falling-edge flops carry no marker under the
       flow platform's decks (``make flop-markers``). The flow bench at
       commit 96bc34b (extracted routed layout) reads 0 router violations
       and 0 markers, setup slack +0.018 ns slow and +0.134 ns fast, hold
       slack +0.082 and +0.036 ns and no unconstrained endpoint; the fault
       ``input_delay_typo`` read -0.240 ns of slow setup slack on a patched
       copy (flow run at commit ffd182a). The CI run at commit e90775f reads 0
       violations, setup slack +0.016 and +0.129 ns and hold slack +0.070
       and +0.027 ns, and catches the fault.
   * - R43
     - medium
     - The report on doubled wire loads predates the routes, and its 2x
       column has no lane at ss because the aperture deck's fixed 5 mV step
       never straddles the slicer's threshold under the slower clock edge.
     - The aperture deck brackets the threshold by search first, and the
       report is made again at one commit with the routes.
     - The aperture deck bisects the slicer's threshold on its own loaded
       clock in 8 transients before its instant search, and centres the
       5 mV step there. At 1x the threshold lies +0.82, -1.13 and +0.66 mV
       from the trim deck's code-0 threshold at tt, ss and ff, and the data
       slicers' instants moved by +1.5, -2.25 and +1.5 ps (block stage of
       the model bench against commit f4c93c6, schematic); the lane bench
       met every row at tt, ss and ff with it (commit a4f2085). At 2x and
       ss the threshold read 0.59 mV low, but the slicer on the doubled
       route's slow clock edge does not resolve the 5 mV step's 2.5 mV of
       overdrive by the read, so the deck stops at the end of its second
       search and the 2x column has no lane at ss (pending
       ``wireloads-ss-lane``). The report itself is not remade
       (pending ``wireloads-report-routes``).
   * - R44
     - critical
     - A synchronous reset of the word divider holds the word clock low
       through reset, so the word-clock registers see no edge in reset.
     - The divider leaves reset first, on ck2, and the word-clock logic's
       reset is held for at least two word-clock rises after it starts.
     - rst_n passes a two-flop ck2 synchroniser that resets the ck2 logic
       and the divider, an eight-stage ck2 chain holds the word-clock reset,
       and a two-flop word-clock synchroniser releases it, so the word
       logic sees two word-clock rises in reset. The reset test's third
       phase runs ck2 with rst_n low for 4 cycles and reads the outputs
       after release; with the eight-stage hold taken out on a scratch copy
       it read 107 of 140 bits unknown.
   * - R45
     - high
     - With a synchronous reset and no clock edge every output reads
       unknown, and random selects may keep ck2 from starting.
     - Outputs that must hold a value with the clocks stopped are forced
       from ``rst_n`` through gates.
     - Every output is held at its reset value while ``rst_n``, the word
       hold or the word reset is low, the selects at data code 0 and edge
       code 16, and ``word_clk`` low ahead of its kept buffer. The reset
       test's phases with ck2 stopped at 0 and at 1 read no unknown output
       (0 of 1,120 bits over the three phases, reset bench at commit
       96bc34b).
   * - R46
     - high
     - A retry after a sweep without a lock point never sweeps again,
       because the sweep leaves its finished state only when its enable
       falls, and the state's timer is not cleared.
     - Each retry passes one word with the sweep disabled, and lock within
       10 us holds with no retry.
     - State 10 (retry) lasts one word with the sweep disabled and clears
       the timer. The logic bench's case ``retry_after_sweep`` blanks the
       slicer outputs through the first sweep, which ends with no lock
       point, and locks on the retry at 5.04 us; ``no_transitions`` ends
       failed with reason 5 after three retries (logic bench at commit
       e90775f in the CI run, model).
   * - R47
     - medium
     - A sweep of 71 codes at a dwell of d words covers 71(1 - 0.3d) codes
       of phase at +300 ppm, against the 32 between stable crossings, and
       under 100 ppm and the specified jitter the drift peaks at 0.42 code a
       word.
     - The sweep covers at least 40 codes against 0.42 code a word either
       way.
     - SWEEP_DWELL resets to 1 word and the sweep runs over up to 96 codes,
       which covers 56 codes against 0.42 code a word the same way and 136
       the other way (71 codes, 41 of phase, left two of 96 start phases at
       ss to a retry). Covered by the row ``acquisition_range`` and the
       jitter run's phases (R40).
   * - R48
     - medium
     - 16 jitter phases of each sign at three corners would add about 1,260
       CPU s to CI, and as much again through the faults' reruns.
     - 8 phases of each sign in CI, 48 in a make target whose results are
       recorded.
     - The model bench runs 8 phases of each sign, 100 ppm alone and 12
       acquisition runs at each corner, 29 runs forked two at a time, and
       ``make jitter-phases`` runs 48 phases of each sign at tt and ss.
   * - R49
     - low
     - At ss the outputs reached the logic's pins 142 ps after ck2 fell,
       rising in 255 ps (``demux_r4``, schematic), against 48 ps in the SDC.
     - Output latches of 2 and 6 fins, SDC from the pin figures.
     - Rows ``demux_pin_delay`` and ``demux_pin_transition``, flow slack rows.
   * - S1
     - high
     - At power-up the select registers hold random values. With eight cells
       on I and eight on Ib the interpolator output cancels, ck2 never runs,
       and a synchronous reset of the select registers never takes effect.
     - The select registers take an asynchronous reset to a valid code, and
       the divider is released before the logic's synchronised reset.
     - The logic now resets synchronously (R42), and every output is held
       at its reset value from ``rst_n`` through gates, so the selects read
       data code 0 and edge code 16 with no clock edge (R45). ``reset``
       (Icarus) holds ck2 at 0 and then at 1 with every input unknown and
       reset low, then releases it, and runs a third phase with ck2
       running: 0 unknown outputs of 1,120 output bits checked (reset bench
       at commit 96bc34b).
   * - S2
     - high
     - The trims are found with ``cal_en`` high, so the dummy pair's own
       offset is trimmed into every slicer and returns when ``cal_en`` falls.
     - The dummy pair is degenerated (32 fins, 1 kOhm a leg) so that a
       2-sigma dummy leaves well under 10 mV at the slicers.
     - ``offset`` finds the trims through the mismatched dummy pair with the
       logic's search and measures each slicer's offset from true zero at
       the LA input (seeds 1 to 4, 16 slicers a corner): 3.30, 3.50 and
       3.95 mV worst after trim at tt, ss and ff, against the
       specification's 10 mV, with the dummy pair at up to 2.30 mV at the
       slicers (CI run at commit 6cc89a4, schematic). Each slicer is
       measured alone, and a neighbour's kick of about 0.9 mV is not
       bounded by a bench (pending).
   * - S3
     - high
     - Clock-path mismatch is budgeted at 4 ps but no run applies it, so
       jitter tolerance would be judged on matched clocks.
     - A fixed-seed mismatch run on both interpolators and clock buffers at a
       few codes, with the worst seed's delays given to the model.
     - The model bench's mismatch run (four fixed seeds, every transistor of
       both interpolators and buffers, data codes 0 and 40) gives the model
       the worst seed's clock changes: a spread of 1.81, 3.77 and 1.23 ps at
       tt, ss and ff against the 4 ps budget (2.74 +- 0.75 ps over the seeds
       at ss). ``jitter_tolerance`` is met with them at every corner, 1.6e-51
       at ss (model bench, CI run at commit 6cc89a4, model) (closed).

Budgets
-------

The datasheet states each budget with its latest figure. The breakdowns and
arguments below name the runs of their figures.

Power
   The lane at tt draws 11.38 mW, 0.71 pJ/bit (``lane``, CI run at commit
   6cc89a4, schematic), against the 1.58 pJ/bit of the budget and the
   specification's 1.8 pJ/bit. Every block measured alone lies inside its
   line except the bias, 0.73 mW against 0.3 mW (``biasop`` at commit 93144b7), which the
   lane's total absorbs.

   .. table:: Power at tt and 0.70 V on the schematic (limit 1.8 pJ/bit, 28.8 mW)

      ===============================  ===========  =============  ========================================
      Block                            Budget (mW)  Measured (mW)  Run
      ===============================  ===========  =============  ========================================
      TIA                              10.0         7.83           ``tia_ac``, commit 93144b7
      LA and offset cancellation       3.5          0.53           ``la_ac``, commit 93144b7
      four slicers with trim           1.2          0.17           ``slicer_tran`` at 8 GHz, commit 93144b7
      interpolators and clock buffers  7.2          2.37           block stage's clock deck (3.39 mA), CI
                                                                   run at commit 6cc89a4
      divider and demultiplexers       3.0          none           not measured alone
      bias                             0.3          0.73           ``biasop``, commit 93144b7
      lane, aggressor excluded         25.2         11.38          ``lane``, CI run at commit 6cc89a4 (0.71
                                                                   pJ/bit)
      ===============================  ===========  =============  ========================================

Devices
   Device evaluation is 85 to 90% of the lane deck's CPU, and the slicers,
   interpolators and demultiplexers also carry most of the clock power, so
   each block has a transistor budget and the lane is held to 1,500 devices
   (R21, R28). The demultiplexer, and with it the lane, is over its budget
   (pending ``review-r21``).

   .. table:: Device budget (transistors, ``make devices`` at commit 6cc89a4)

      =======  ======  ======  =========  ========================================================
      Block    Copies  Budget  Schematic  Reason
      =======  ======  ======  =========  ========================================================
      bias     1       29      29         two loops with start-ups, cascoded mirrors, four lines
      tia      1       38      38         three stages a side, active feedback, zero path, tails
      la       1       28      28         three CML stages, offset loop, dummy pair
      pi       2       304     304        16 unit cells of 19, the least for the 64-code Gray map
      clkbuf   2       20      20         converter and driver chain
      slicer   4       66      66         comparator, SR latch, neutralisers, 6-bit trim
      divider  1       60      60         two toggles with reset gates
      demux    4       96      152        18 latches, static (8 devices) against dynamic (4)
      clkload  1       4       4          gate-load copy
      lane     1       1,500   1,679      the budgets add up to 1,455
      =======  ======  ======  =========  ========================================================

Noise
   At ss the TIA's own devices give 2.16 uA rms, within the 2.5 uA that the
   budget gives the TIA, and the input pair and the feedback resistors stay
   within their lines. The later TIA stages and the LA give 1.94 uA together
   against the 0.5 uA budgeted for them, and the total stays under the
   3 uA row because the input pair sits well under its line. The bench
   detector's three 1 kOhm resistors a strip, which shape its response, give
   0.94 uA although a photodiode has no such noise, so the total of 2.65 uA
   errs high (2.48 uA without them). All figures are from the noise bench at
   ss in the CI run at commit 6cc89a4 (schematic). The total is the groups'
   sum in quadrature.

   .. table:: Input-referred noise to 12 GHz at ss, uA rms (noise bench, CI run at commit 6cc89a4, schematic)

      ================================================================  ===========  ========
      Contribution                                                      Budget       Measured
      ================================================================  ===========  ========
      TIA input pair, both sides                                        2.35         1.38
      TIA feedback resistors                                            0.91         0.67
      later TIA stages (node 1 and 2 loads, Gmf1, Gmz, stages 2 and 3)  0.5 with LA  1.52
      LA, offset loop included                                          (above)      1.20
      detector shunts                                                   0.22         0.19
      internal resistors of the bench detector                          none         0.94
      bias, slicer loads and the rest                                   none         0.11
      TIA devices together                                              2.5          2.16
      total at the slicer input (at most 3)                             2.58         2.65
      ================================================================  ===========  ========

Sampling
   Added up, the measured items at ss leave 10.7 ps, 7.7 sigma of the
   1.40 ps random jitter that the model derives, against the 7.0 that 1e-12
   needs. On the specification's smallest eye (0.5 UI) they would leave
   nothing. The items are not independent, because the peak phase error is
   measured on the model with the clock-path mismatch and the buffers' skew
   and duty error in place and so already holds part of the two mismatch
   rows. The
   dither row is the largest item and 4.7 ps over its budget, because the
   lock point follows the edge slicers and no offset between the edge and
   data codes corrects for their shift d_e yet. The model's estimate with
   every item at once leaves 14.4 sigma at ss. The figures are from the lane
   and model benches at ss in the CI run at commit 6cc89a4 and from
   ``clk_skew`` at ss at commit 93144b7. The skew and duty row is 0.3 ps over
   its budget (pending ``review-r6``). In the CI run at commit d88af07 the
   model bench reads a peak phase error of 11.00 ps at ss and leaves
   11.6 sigma at the closest sample with every item at once (model), and the
   budget has not been summed again on that run's figures.

   .. table:: Sampling budget a side of the eye at ss, UI 62.5 ps (lane and model benches, CI run at commit 6cc89a4)

      =====================================  =============  ============================================
      Item                                   Budget (ps)    Measured (ps)
      =====================================  =============  ============================================
      half the eye width                     15.6 (0.5 UI)  26.7 (0.853 UI, schematic)
      edge code against data code, mismatch  -2.0           -3.1 (worst seed's skew change, schematic)
      bang-bang dither and tracking lag      -5.0           -9.7 (peak phase error, model)
      clock delay under aggressor ripple     -1.0           -0.8 (13.4 mV pp at 0.060 ps/mV, schematic)
      clock buffers' skew and duty error     -2.0           -2.3 (``clk_skew``, commit 93144b7,
                                                            schematic)
      left                                   5.6            10.7
      left in sigma (7.0 for 1e-12)          8 (rj 0.7 ps)  7.7 (rj 1.40 ps, model)
      =====================================  =============  ============================================

Clock-path mismatch
   A shift common to all four slicer clocks is tracked by the loop, so the
   worst seed is the one with the largest spread of the four clocks' changes
   at one code, seed 2 at every corner. At ss the mismatch cost 1.7 sigma of
   margin, about 0.6 ps of margin a ps of spread, so a seed twice as bad
   would still leave about 12 sigma against the 7 that 1e-12 needs (model
   bench with and without the mismatch table, 2026-12-21, on the slicer of
   123 devices). The spread at ss, 2.74 +- 0.75 ps over the four seeds
   (model bench, CI run at commit 6cc89a4, schematic), does not rule out a
   seed over the 4 ps that the plan budgeted.

Slicer offset
   After trim the limit lies 7.0 to 8.9 sigma from the mean on a normal fit
   (offset bench, CI run at commit 6cc89a4, schematic). Without a fit, a new
   slicer lies beyond the worst of the run's 16 with a chance of about 1 in
   17 at each corner. A 3-sigma dummy pair (4.9 mV, from the 1.63 mV sigma
   of ``la_oc`` at tt, commit 93144b7), the largest search residual seen
   (3.2 mV) and half the largest hysteresis (0.7 mV) add to 8.8 mV, inside
   the specification's 10 mV with little to spare.
