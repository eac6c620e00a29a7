Design failures
===============

Each entry is a failure met while designing the lane, with its cause and the
fix that was kept, or marked open. Figures come from schematic simulations
unless an entry names the model or the extracted layout.

Front end
---------

TIA common-mode oscillation
   The first TIA looked stable in the .ac bench, but in a transient both
   outputs swung together from rail to rail. The small diode replicas at the
   load midpoints left a common-mode impedance of several kOhm, and the three
   inverting stages had no common-mode damping. Nodes 1 and 2 now carry
   self-biased and cross-coupled inverter loads, and the output load is split
   to a capacitor-held midpoint.

TIA resonance at ss
   One sized candidate peaked by about 19 dB near 8 GHz at ss. The pole node
   of the second feedback path sat at 0.32 V and put the Gmz tail in triode.
   The node is now held at 0.5 V or more at ss.

TIA noise from a weak second stage
   Noise at ss read 3.55 uA rms with a 20-fin second stage, because the
   node-2 loads dominated. The second stage has 52 fins and the node-2
   common-mode inverters are smaller, which gives 2.60 uA rms.

Noise integration grid
   A linear .noise sweep gave NaN totals, and a 50-points-a-decade sweep from
   1 MHz stopped short of 12 GHz. The sweep now runs ``dec 50 1.2meg 12g``,
   checked against a lone 500 Ohm resistor at 105 C (0.708 uA).

Input noise from ngspice's integrated total
   ngspice refers each interval of a .noise sweep to the gain at its upper
   end, so where the gain falls near 12 GHz its integrated total reads high
   on a coarse grid: 2.94 uA rms at ss at 20 points a decade, 2.88 at 50 and
   2.85 at 200, against 2.84 from the integral of each generator over the
   gain. The noise bench integrates each generator by the trapezoid rule
   (``lanemeas noise``) at 100 points a decade and fails if ngspice's total
   differs by more than 2%.

Noise spectra written from the integrated plot
   After a noise analysis the current plot is the integrated one, so wrdata
   of the spectra stopped with "different lengths", and ngspice still exited
   with status 0. The noise bench selects the spectra's plot by name and
   fails on any error line in its log.

TIA zero-nested path too weak
   With the nested path's zero at 120 MHz, detector plus TIA read 2.5 dB down
   at 8 GHz at tt and 3.2 dB at ff. The path cut the core's low-frequency gain
   only to about 21, so the transimpedance RF A/(1+A) stayed flat above the
   zero. Moving the zero to 1.2 GHz and above made the response worse at every
   corner, because a zero above the input pole of the feedback resistor and
   the input capacitance (about 0.5 GHz) cannot raise the transimpedance. The
   path now holds the core gain near 3.5 below a 66 MHz zero, and its Gmz tail
   sits in triode so that its current follows the inverter core's corner. The
   pole node then sits at 0.39 V at ss, below the 0.5 V of the resonance fix
   above, and ``tia_ac`` reads 1.28 dB of peaking at ss, so that resonance did
   not return. The pole has since moved to 145 MHz (below).

TIA loop margin hidden by the detector
   The first TIA read within 1 dB through the detector at every corner, yet
   its shunt loop, measured by Tian's double injection as ``tia_loop`` does
   it, had 14 degrees of phase margin at ff, 25 at tt, 50 at ss and 11 at ff
   with passives at 1.2 (design runs on the constant-gm bias). The
   detector's 15 GHz double pole hid the resonance: the TIA alone, driven at
   its pad, peaked 15.8 dB at 23.8 GHz at ff, and a 15 ps current step rang
   72% over its plateau. The three self-biased inverter stages carried 2.3
   times the current at ff that they carried at ss, so the loop's crossover
   moved from 7 GHz at ss to 21 GHz at ff, into the output and node 2
   poles. The 6-fin active feedback to node 1 had a loop gain of -50 dB and
   did nothing.

TIA stages on saturated tails
   NMOS tails under stages 2 and 3, fed from the constant-gm line, brought
   the ff margin to 45 degrees only by starving ss: there detector plus TIA
   lost 3 to 5 dB at 8 GHz and the input noise at the slicer input rose to
   3.1 to 3.4 uA rms (design runs at the seven corners). At 0.665 V and
   105 C the inverters have no headroom for a saturated tail.

TIA stages on a replica-regulated ground
   A shared regulated ground under stages 2 and 3, set so that a one-eighth
   replica of the output stage carried a fixed multiple of the constant-gm
   line, did not separate ss from ff either. The line gives 0.87 times the
   ff current at ss, while equal stage gain needs about three times as much
   current at 105 C as at -20 C, because gm/Id falls with temperature.
   Regulating the replica's voltage gain instead failed in another way: as
   the ground rose, the replica's output resistance rose with its falling
   current, its gain did not fall, and the loop ran to its limit.

TIA compensation kept
   A pair of nmos from the output into node 1 now closes a local loop around
   stages 2 and 3 (the active feedback, about 2.3 mS a side at tt, biased by
   the output common mode), which splits the node 1 and output poles and,
   because its gm follows the corner as the core's does, brings the corners'
   loop gains closer. The node 1 common-mode inverters went from 40 to 12
   fins, since their noise does not cancel while their signal does; the
   stage 2 and 3 tails stay, in or near triode, as a common-mode degeneration; the
   zero-nested path was retuned to a 145 MHz pole. In the CI run at commit
   df4b274 ``tia_loop`` reads 60.3, 70.5 and 52.8 degrees at tt, ss and ff
   (the least of the differential loop, the same with the LA load doubled
   and the common-mode loop), and the noise bench 2.65 uA rms at ss against
   2.84 before. The lighter node 1 loads took the later stages' share at ss
   from 1.66 to 1.52 uA and the input pair's from 1.53 to 1.38 uA (noise
   bench, 2026-12-21, schematic). The TIA alone, driven at its pad, still
   peaks 6.0 dB at 22 GHz at ff, and a step rings 43% over its plateau there
   (``tia_step``), so the detector's roll-off is still needed to keep that
   peak out of the lane's response.

KLU transient stall with a nearly-off feedback device
   With the active feedback as an inverter pair, whose pmos carried only 3
   to 5 uA, the block stage's supply deck at ss stopped at 9.37 ns of its
   10.5 ns under ``.options klu`` (time step too small at the TIA output),
   while the same deck without KLU, and with the earlier TIA under KLU, ran
   to its end. Pivot and tolerance options did not move the stop. The pmos
   half added 2 degrees at ff and nothing elsewhere, so it was removed and
   the nmos half went from 20 to 24 fins; the deck then runs to its end
   under KLU.

Noise bench generators lost by their names
   The constant-gm bias has devices named rswing and rswing_top. The noise
   bench took every column whose name extended another's as a part of that
   generator (a transistor's drain or flicker noise), so rswing_top and four
   others were dropped and the generators fell 0.1% short of ngspice's total
   at 1.5 MHz, which stops the bench. Parts are now told by their names
   (1overf, corl, id, igb, igbd, igbs, igd, igs, rd, rg, rs and thermal).

Eye width always 1 UI
   The TIA eye bench classed bits by the threshold, which makes every phase
   look open. Bits are now classed by the pattern at their centre.

TIA loop margin read past 180 degrees
   At ff with passives at 1.2 and 20 fF more on each TIA output,
   ``tia_loop`` passed the active loop at 409 degrees. It read the margin as
   180 degrees plus the continuous phase at the last falling 0 dB crossing,
   and the phase had turned about 150 degrees upward through a 33 dB gain
   peak near 17.5 GHz. ``lanemeas loop`` now judges every crossing with its
   phase wrapped against the loop's sign at low frequency, and reads
   49.1 degrees there (commit 3f1e09f). The rising phase comes from
   right-half-plane poles of the TIA with the active path's gain removed: a
   17 GHz pair that grows by 1.19 a cycle in a scratch transient with that
   gain cancelled. A margin on such a loop is no stability verdict, so the
   closed TIA was kicked with 20 uA for 5 ps at the same condition, and its
   ringing at 21.7 GHz fell to about 0.09 of the last peak each cycle, and
   stayed damped up to 640 fF a side (scratch ngspice runs at ff, schematic).
   ``tia_loop`` now kicks the closed TIA at every corner and fails on
   growing ringing.

Offset loop bench stopping at the fast corners
   ``la_settle`` stopped at ff, tt, ff_hot, ss_rc_low and ff_rc_high with
   the time step collapsing and ngspice naming the constant-gm core's gate.
   The kick start-up carried about 1.8 pA through the edge, and the stop
   stayed with the bias core replaced by ideal sources, so the bias was not
   the cause. Second-order gear collapsed the step while ``cal_en`` switched
   the LA output stage's tail, and with the clock held high the slicers'
   operating point sat on their latches' balanced point, which broke the
   trapezoidal rule and short gear steps. The bench now starts the slicers
   decided, integrates with the trapezoidal rule and writes ``cal_en``'s
   edges in 5 ps pieces. At ss the time constant reads 254.94 ns against
   254.92 ns with gear before, and the residue 1.545 mV in both
   (``signoff sim`` at commit a094965, schematic).

Input noise at ss with passives at 0.8 (open)
   With the constant-gm and constant-swing bias and the TIA's lighter node 1
   loads, the input noise at the slicer input at ss with passives at 0.8 fell
   from 4.44 to 3.45 uA rms (``make crossed`` at ac7ddcc), still over the
   specification's 3 uA; the LA gives 2.29 uA of it, because the transimpedance
   falls with the feedback resistor and the LA's gain there is 10.3 dB. A third
   attempt, the LA's first stage on a 30-fin tail with 1.1 kOhm loads instead
   of 20 fins and 1.3 kOhm, gave 3.31 uA there and 2.59 at ss (``signoff sim``
   of the noise bench on an edited copy, 2026-12-21), but took the offset
   loop's high-pass corner at ss to 0.91 MHz, near the 0.78 MHz that the
   logic's wait allows, and was not kept. The LA alone would have to fall to
   about 1.5 uA, twice the first stage's gm, for the total to reach 3 uA.

LA operating point with a stopped slicer clock
   With the slicer clock held low the slicer tail node floats and the
   operating point fails. LA benches hold the slicer clock high.

LA offset after a static input step
   The pattern source held a level 60 mV away from its mean at the operating
   point, the loop nulled it, and the 100 kOhm low-pass resistors fed the held
   voltage back into the outputs. The source now rests at its mean, and the
   low-pass uses 1 MOhm with a smaller capacitor.

LA stage 1 in triode
   With an slvt input pair, stage 1's gain fell to 1.37 at 0.6 V input common
   mode at ss. Stage 1 uses an lvt pair.

LA error amplifier near triode
   The lvt error pair had too little drain-source voltage at ss and the loop
   gain fell to about 7. The error pair is rvt.

LA bandwidth loss through the subtractor
   The subtractor's gate-drain coupling loaded stage 1 and cut the bandwidth
   from 19 to 17 GHz. 50 fF on the subtractor gates restores it.

LA high-pass corner spread (open)
   The closed-loop high-pass corner is 2.8 MHz at tt, 4.97 MHz at ff and
   1.06 MHz at ss, below the plan's 2 MHz at ss. The 20% spread of R and C and
   the loop gain's temperature dependence set it. A two-stage error amplifier
   widened the spread to 8.7 times and was dropped. Not fixed yet.

Slicer
------

Slicer operating point
   The DC solution failed with trim switches in series with the current
   cells, because nodes sat between two off devices. The trim bits now switch
   the cell gates, so no node sits inside an off current path. The slicer's
   operating point still needs gmin stepping, and with its clock held low its
   tail node floats, so benches start the slicer clocks high.

Trim offset at code 0
   Code 0 read 4 mV of offset because the two sides' cell gates were held off
   by drivers of different strength. The drivers are now identical on both
   sides.

Erratic trim steps
   NMOS current sinks with a low gate bias worked mostly in the final latch
   phase, so the steps depended exponentially on their bias. The trim uses
   PMOS current sources into the integrating nodes.

Trim charge injection
   With a switch in series, code 1 alone moved the threshold by 16 mV, because
   the node between switch and cell dumped its charge into the integrating
   node. The cells are switched at their gates.

Trim step at the MSB
   The step from code 15 to 16 jumped by 4.4 mV because an NMOS pass device
   passing the 0.45 V trim bias was nearly off and left the cell gates
   floating. A PMOS pass device fixed it. The step there is still about 2 mV
   against 0.8 mV near zero.

Trim threshold noise in the bench
   Measured thresholds wandered by about 0.4 mV with the default tolerance and
   a 0.5 ps step. ``slicer_trim`` runs with a 0.2 ps step and reltol 3e-4, because at
   1e-4 its operating point failed at ff on 89 of 195 trials and at 2e-4 on 2.

Slicer operating point at ss_cold
   At ss, 0.665 V and -20 C the operating point of la_ac, la_cal, clk_skew
   and the whole lane did not converge, while one slicer alone did. The
   middle node of each trim NAND's two-high NMOS stack sits between two off
   devices whenever the cell's sign input and its trim bit are both low, as
   they are at code 0. Its only DC path is leakage, 2.4 pA at ss_cold
   against 44 pA at tt, which is at the simulator's current tolerance, and
   four slicers carry twenty such nodes. Each stack node now has a 1-fin
   PMOS to vdd, gated by the cell's sign input, which conducts only while
   the NAND output is high anyway. The trim cell currents are unchanged at
   every code, and ``slicer_tran``, ``la_ac``, ``la_cal`` and ``clk_skew``
   read the same at tt, ss and ff.

Slicer kickback
   With ``cal_en`` high, ``la_cal_prbs`` read peaks of 1.68, 1.17 and 2.53 mV
   of differential at the slicer input at tt, ss and ff, against the 0.5 mV
   aimed at. Nearly all of it was the slicers' own kick through the input
   pair's gate-drain capacitance. Two devices with their gates on the inputs
   and their drain and source on the opposite integrating node now cancel it.
   At 3 fins they left 1.08 mV at ff; at 6 fins ``la_cal_prbs`` reads 0.051,
   0.085 and 0.060 mV. The common-mode kick in ``slicer_tran`` rose from 16.9,
   11.5 and 25.3 mV to 24.1, 15.7 and 35.1 mV, because the added capacitance
   also couples the integrating nodes' common fall.

Trim cells on shared gates
   To meet the device budget, one gate a bit drove a cell on each side and the
   sign chose the cells' source rail. A set cell on the idle side then sank
   current from its node while the node was high, and that part of the trim
   grew much slower than its bit sum. At tt the threshold at code 31 fell
   about 15% short of the sum of the bit steps, outside the block stage's trim
   fit, at every reference current tried. Each side's cells are switched at
   their gates again, from two sign lines driven by trim5, with one inverter a
   bit shared by both sides.

Negative trim line through a resistor
   A 2 Mohm resistor from vtrim first set the negative sign line. At ss
   (105 C) negative codes hardly moved the threshold: code -31 read -7.8 mV
   against +49.4 mV at code +31. The line was held only through the
   resistor, so the leakage into it at 105 C lifted it and the cells' gates
   with it. An NMOS pass device from vtrim, on at a negative code, replaced
   the resistor, after which codes -31 and +31 read -48.8 and +48.6 mV there.

Trim range on the constant-gm line
   With the trim reference on the constant-gm line vbn_la, the block stage's
   trim deck read 77.0, 97.4 and 67.0 mV from code -31 to +31 at tt, ss and
   ff, a wider spread than the 99.2, 92.5 and 110.1 mV of the earlier
   reference gated from vdd (the same decks run with the earlier slicer in
   ngspice). The line's current hardly moves over the corners
   (9.5 to 11.1 uA a fin), while the threshold that a unit of trim current
   buys falls by about a third from ss to ff. The reference now takes its
   gate from the constant-swing line vbs_la, whose current rises from ss to
   ff at about that rate (7.9 to 13.4 uA a fin), and the range reads 78.9,
   82.0 and 80.5 mV.

Crossed corners on a fixed bias
   At ss with passives at 0.8 the TIA and LA gains fell with their load
   resistors at a fixed bias current, which raised the noise to 4.44 uA at
   the slicer input and shrank the frontend eye to 51.6 mV; at ff with
   passives at 1.2 detector and TIA peaked 7.8 dB at 21.9 GHz (``make
   crossed`` at commit 91f5a07). With the constant-gm and constant-swing
   bias and the TIA's compensation the eye there is 113.5 mV and the peak
   1.46 dB (``make crossed`` at ac7ddcc); the noise stays open (above).

Clock path
----------

Interpolator at ss not monotonic
   The first cut read non-monotonic with 8.4 degrees of DNL at ss, because the
   bench clocks rested at a rail for the operating point and the AC coupling
   was still settling at code 0. The bench clocks start at mid-rail.

Interpolator INL at ff
   A single 5 GHz shaping pole left a clipped wave and 11.8 degrees of INL at
   ff. A 180 ps pole shapes the clocks into near triangles, which interpolate
   linearly.

Clock buffer latch-up at ss
   A cross-coupled pair at the second stage latched at about 25 mV a side and
   the clock stopped. The cross-coupled pair became a weak keeper on the
   outputs, and a gain stage was added.

Clock buffer INL
   The inverter chain's delay depends on amplitude, so mid codes with smaller
   amplitude added 5 to 8 degrees of INL at ss. slvt gain stages, less output
   wiring and more swing at ss reduced it.

R7 bench stepping too fast
   The first ``pi_r7`` stepped one code every 260 ps, faster than the loop's
   one step a word, and read ck2 periods up to 504.6 ps. The bench now steps
   only the named transitions, 2 ns or more apart.

Circuit fault for the interpolator
   A fault for the interpolator's rows must leave the pi bench running at
   every corner and miss a row where it is judged. Each slip ran as
   ``signoff sim`` of the pi bench with the patch on a copy (2026-12-21,
   schematic). With cell 0's two select bits in the wrong order the phase
   stepped back by 3.2 and 3.0 degrees at ss, 3.9 and 4.3 at tt and 3.8 and
   4.0 at ff, at the steps from codes 0 and 32, so every corner read
   non-monotonic, with 9.9 to 11.1 degrees of INL. With cell 0's I and Q
   inputs crossed, ss stepped back by 5.2 and 5.4 degrees (INL 10.9), and
   with its I pair's inputs swapped by 2.9 and 3.7 degrees (INL 10.1). No
   single-cell slip tried brought the INL past 14 degrees. Cell 1 tied to
   cell 0's selects read non-monotonic at ss only through steps of -0.03 to
   -1.2 degrees and was dropped. The planted fault is the swapped select
   bits, aimed at the monotonic row.

Clock-path mismatch run not settling
   With the codes held in one transient (eight codes of three periods, then
   three of five), periods came out 1.2 ps off and a clock's change at ss
   moved 0.2 ps between two rises. Transients of their own to 625 and 750 ps
   still read 0.19 and 0.11 ps at ss, because the buffers' duty settles over
   about seven periods after a start or a code jump. Each code now runs to
   875 ps from its operating point, two codes a seed, and the last two rises
   must agree within 0.1 ps. A 2 ps time step, 1.6 times cheaper, moved the
   changes by up to 0.12 ps and was dropped.

Clock buffer duty error at ss (open)
   Skew plus duty error comes to 2.27 ps at ss against 2 ps in the sampling
   budget (``clk_skew`` at commit 93144b7, schematic). The duty error spreads from -1.3 ps at ss to 0.8 ps at ff. A
   smaller change of the third stage's ratio that centres the spread is the
   next step, not applied yet. With the drivers doubled for the routed clock
   (third stage 10 and 14 fins) the sum reads 3.12 ps at ss, with duty
   errors of -1.94 and -2.06 ps (``clk_skew`` at commit d7af212, schematic).

Divider and demultiplexer
-------------------------

R3 bench operating point
   ``demux_r3`` found no operating point while the slicer clocks were low.
   The bench clocks start high.

Hold side of the latch sweep
   ``demux_r4`` reported no hold failure because the hold time is negative and
   the run never reached the failing window. The bench tracks the earliest and
   latest failing offsets, with a phased data source for each latch.

Walking-one count of demux_r3 at tt lost (open)
   The walking-one count of the tt run of ``demux_r3`` at commit 93144b7
   (``signoff sim``, schematic) was cut from the command's printed figures,
   and its log was overwritten by the next corner's run, so the datasheet
   gives no count at tt. The ss and ff runs read 0 errors of 32. No rerun at
   tt is recorded.

Dynamic demultiplexer within its device budget (open)
   To bring the lane under 1,500 devices, the demultiplexer's static latches
   (8 devices) were replaced by dynamic ones, a pass gate into an inverter,
   90 devices a demultiplexer against 152. Three versions were run.

   Every figure below is from ``signoff sim`` of the named bench on the
   schematic, on the unmerged branches of the three versions (2026-12-22).
   The first kept the static latch order and read a one on q0 of all four
   demultiplexers in the first checked word of ``demux_r3`` at tt. The even
   slots went through a flop on the fall of ck4, whose master is shut while
   the divider holds ck4 low in reset, and each shut dynamic latch follows
   its input through leakage from the operating point. The even slots were
   then delayed a slot on ``ck_align`` and sampled on the rise of ck4, so
   every latch that feeds the first word is open during reset. Every
   retiming slack held at tt, ss and ff_hot (split at least 15.6 ps, first
   rank at least 10.8 ps).

   That version found no operating point at ff or at ss, 0.665 V and
   -20 C in ``demux_r3``, ``demux_r4`` and ``div_tran``. At -20 C the gate
   current of a shut latch's output inverter is comparable to the leakage
   of its off pass gate, so the storage node drifts from its level with a
   DC conductance in the picoamp range, and Newton steps on these nodes
   overshoot until the device currents turn to NaN. ``demux_r4`` added two
   causes of its own, dynamic characterisation latches and both divider
   clocks starting high.

   The third version put a 1-fin sram NMOS keeper on the eleven latches
   that can be shut during reset, in place of the pass gate's NMOS half,
   and found every operating point, but the PMOS pass brings a low only to
   its threshold and the keeper finishes it. Latch setup rose to 11 to
   15 ps at tt and 44 ps at ss, the split's slack in ``demux_r4`` fell to
   5.8 ps at tt and -0.7 ps at ss, and ``demux_r3`` at ss read -50.4 ps and
   8 walking errors. The lane keeps the static demultiplexer. A
   transmission gate with the keeper on the same eleven latches (101
   devices) was not run.

Demultiplexer outputs slow at the logic's pins
   The flow's SDC took the outputs' arrival from ``demux_r4``, which loaded
   each output with 1 fF, read ck2 at the divider and set no transition:
   48.1 ps after the fall of ck2 at ss and 21.1 ps at ff, with ideal edges.
   In the lane each output latch drove its 30 um M4 route (6.8 fF at ss)
   and the logic's input buffer through a one-fin inverter. With the
   routes, the kit's BUFx2 on each pin and INVx4 on ck2, and ck2 read at
   its pin, the deck gave 121.5 to 142.1 ps at ss, 77.9 to 83.8 ps at tt
   and 49.3 to 50.6 ps at ff, with a 255 ps rise and a 185 ps fall at ss
   (scratch runs of ``demux_r4`` at commit f56549a, schematic), so its rows
   ``demux_pin_delay`` and ``demux_pin_transition`` read -94.0 and
   -255.5 ps at ss against that SDC. The flow run again from synthesis
   with those figures in the SDC (``flow/run.sh`` in a folder of its own,
   extracted routed layout) repaired its input paths and met every slack
   row, but at the slow corner its worst setup path became d1q[2] through
   its input buffer (86 ps into a 256 ps edge) with +11.5 ps, and the fast
   corner's setup slack fell to +66.5 ps.

   The four output latches of each demultiplexer now drive through a 2-fin
   inner stage and a 6-fin output stage, with the device count unchanged.
   At ss, 1 and 3 fins gave 72.9 ps and an 88 ps rise, 1 and 4 68.1 ps
   and 68 ps, 2 and 4 62.8 ps and 67 ps, 2 and 6 58.2 ps and 47 ps, and
   2 and 8 57.0 ps and 37 ps (scratch runs). With 2 and 6 fins the outputs
   change 54.2 to 58.2 ps after ck2 falls at ss and 24.4 to 28.8 ps at ff
   (``signoff sim`` at commit 1510fcb), and 49.1 to 53.9, 30.4 to 35.2,
   43.9 to 49.3 and 29.0 to 33.0 ps at ss_cold, ff_hot, ss_rc_low and
   ff_rc_high (scratch runs of the deck at those corners, inside the SDC's
   bounds; ``make crossed`` was not run again). The SDC carries the ss and
   ff figures rounded out, and the flow at commit 1510fcb met every row
   with +130.3 ps of setup slack on the input paths at the slow corner.

Lane bench
----------

Eye margins wrapped past the tallest phase
   With the bench clocks moved 20 ps late at tt, the lane read
   ``margin_early_ps`` -11.5 and ``margin_late_ps`` 69.1 with no errors,
   although the clock sat inside the eye. The measurement wrapped the
   sampling instant to the copy nearest the tallest phase, which lies near
   one edge when the eye tilts. It now wraps to the copy nearest the open
   run's centre, and the tests hold a clock far on either side of the tallest
   phase and just outside each edge.

Trim bit weights do not add
   A trim table built from the six bit weights was up to 4.2 mV off at code
   -31, because the threshold grows faster than the trim current. The block
   deck now bisects the threshold at 15 codes and interpolates between them,
   within 1.1 mV at two codes held out of the anchors.

Lane CPU time with full dummies
   With a dummy divider and four dummy demultiplexers on the edge clock, the
   lane took about 6 CPU seconds a bit. The dummies were about 670 of 2500
   BSIM-CMG devices. The edge side now carries ``clkload``, a gate-load copy
   of the divider and retimer clock pins, and the lane takes about
   4.3 CPU seconds a bit at tt.

Bit order of D1
   The first comparison assumed D1 one 8 GHz cycle late and found exactly a
   quarter of the bits wrong. The demultiplexer's alignment latch is
   transparent for D1 and E1, so all four streams arrive in the same word.
   The comparison takes D0 and D1 in plain interleaved order.

Behavioural closure
   The first behavioural closure read the pattern inverted and then saturated
   the LA stand-in on the 61 uA mean difference of the detector. The detector
   sinks its photocurrent from the pads, and the stand-ins now carry the sign
   and an offset loop of the real blocks.

Model's slicer-input edges ahead of the lane's
   In the lane bench of the CI run at commit f5ef6f2 (schematic deck, model
   training run) the model's early margins exceeded the deck's by more than
   the rows' 2 ps for D1 at every corner and for D0 at tt and ss (+2.27,
   +2.60 and +1.89 ps for D0, +2.99, +3.68 and +2.80 ps for D1 at tt, ss and
   ff), and D1's late margin differed by -2.28 ps at tt. The model's
   slicer-input zero crossings led the deck's by 1.19 ps rising and 1.86 ps
   falling at tt, 0.37 and 3.14 ps at ss, and 1.29 and 1.73 ps at ff. Two
   attempts did not close it: the offset that the offset loop leaves at the
   PRBS7 mean on the LA input (kept, it took ss from +3.73 and +4.97 ps to
   +2.59 and +3.77 ps) and each LA stage's input scale from its in-chain
   step (not kept, the margins moved by 0.2 ps at most while the model's eye
   height fell by up to 40 mV). On that run's files, the bias, TIA and LA
   driven by the deck's pattern under the same supply led the lane's slicer
   input by 1.14, 1.14 and 1.20 ps at tt, ss and ff with the four slicer
   loads held with their clock low, as the step decks hold them, and agreed
   within 0.18 ps with the loads clocked at their four phases. The clocked
   slicers load the LA's output more. The model now delays rising and
   falling input transitions by its own d_r and d_f, found against the
   slicer input of the lane start deck (the whole lane at code 0 for
   4.5 ns), whose crossings agree with the lane deck's within 0.06 ps at tt.
   ``signoff sim`` of the lane bench at tt, ss and ff at commit 83d632b
   (2026-12-23, schematic deck, model training run) finds d_r and d_f of
   1.41 and 1.70 ps at tt, 0.07 and 2.84 ps at ss, and 1.68 and 1.76 ps at
   ff, and reads the margin differences, model less deck, +0.48, +0.51 and
   +0.32 ps early and -0.14, -0.30 and +0.80 ps late for D0, and +1.27,
   +1.46 and +1.04 ps early and -0.83, -1.25 and +0.10 ps late for D1. Every
   row is met. The rest of D1's early gap is the model's D1 instant, which
   lay about 1 ps after the deck's ``clk_db`` crossing plus the aperture on
   the decks of commit 313095f.

Replayed clock not settled at the cold slow corner
   The lane bench stopped at ss, 0.665 V and -20 C in the block stage's
   aperture deck, where the replayed clock rose 124.56 ps after the previous
   rise against 125 +- 0.3 ps at the test edge, and at ss with every wire
   load doubled for the same reason. The replay started the clock buffer
   from its operating point at the interpolator's mean output, and the
   buffer's inverters, ac-coupled and self-biased through 20 kOhm, do not
   sit at their trip point under the full swing, so their bias drifted over
   several cycles (about 0.42 left a cycle at tt, slower with passives at
   1.2). Holding the bias node at its mean did not help, because the gate
   charge moved it by about 4 mV at the start. The clock deck now writes the
   buffer's two bias nodes, and the aperture and edge decks start the buffer
   from their values at the replayed period's start, so the fourth rise
   reads 125.018 ps at tt and 124.997 ps at ss_cold (commit 73af50a,
   schematic).

Clock edge through the route
   With the routes in place the lane bench stopped at ss in the block
   stage's aperture deck, the sampling instant past both of its searches.
   The clock at the slicers no longer reached the rails at ss: its 10% to
   90% edge took 23 ps with the 20 um clock route on one M7 track against
   10.5 ps without it, and a first try that put the route on four strapped
   tracks to cut its resistance made it worse (34 ps on two tracks, a
   triangle from 0.03 to 0.59 V on four), because the route's capacitance,
   not its resistance, loaded the buffer's 8-fin and 10-fin drivers (scratch
   runs of that deck at ss at commit d7614c9, schematic). The drivers are now
   16 and 20 fins with the third stage at 10 and 14, which gives 13.7 ps on
   one track.

Route cells missing from the netlist
   The first route cell held one subcircuit a route class besides the
   ``route`` section itself. The sign-off netlist takes from each cell's file
   only the subcircuit named as the cell, so every deck that placed a class
   stopped on an unknown subcircuit. The cell is now one ``route``
   subcircuit whose path is chosen by number, and a path without a length
   stops the deck.

Lane deck's CPU time a bit differs between runs (open)
   The lane deck of 1,679 devices took 2.00 to 2.13 CPU s a bit in the CI
   run at commit 6cc89a4, 2.26, 2.08 and 2.33 at tt, ss and ff in the CI run
   at commit 79aa770 (1.94 for ``lane20`` at tt), and 2.86, 2.68 and 2.77 in
   the CI run at commit f5ef6f2, although no other job ran on the machine
   during that run. ``make flow`` on the flow files of commit 0dc84d2 took
   1,040 s on 4 threads and 2,915 CPU s, against 1443 s and 3476 CPU s for
   the bench ``flow`` in the CI run at commit f5ef6f2. The datasheet gives
   the figures of the CI run at commit f5ef6f2. The cause of the differences
   is not traced.

Logic and model
---------------

Die supply frozen after 10.5 ns
   The model replayed a die supply from a deck in which bias, TIA and LA ran
   on transistors and both interpolators and clock buffers were one DC sink
   at their mean current, without slicers, divider or demultiplexers, and it
   repeated that deck's last 2 ns after 10.5 ns. The supply network's ring
   decays with a time constant of about 5 ns, so the repeated word carried a
   frozen part of the decay, and over the compared window of the lane bench
   at tt in the CI run at commit f5ef6f2 the replay differed from the
   transistor lane's die supply by up to 1.02 mV. The block stage now runs
   the whole lane on transistors at code 0 for 4.5 ns under the lane deck's
   pattern, clocks, supply network and aggressor, and then drives the
   network alone with the lane's current, its last word repeated, to 26 ns.
   ``signoff sim`` of the lane bench at tt, ss and ff at commit 83d632b
   (schematic deck) reads the replay at most 0.28, 0.12 and 0.59 mV from
   the lane's die supply over the compared window.

Offset wait of 640 words
   The offset loop's time constant of 255 ns at ss asks for a wait of 640
   words after ``cal_en`` falls, five time constants, against the logic's
   former default of 512. With OFFSET_WAIT reset to 640 the logic bench
   (``signoff sim`` at commit 9aca072, model) failed two cases: under
   100 ppm and 0.4 UIpp of jitter at 4 MHz the lane failed its PRBS check,
   and from the jitter's peak the peak phase error read 5.11 ps against
   5 ps. The later start of the sweep met the jitter at a phase that the
   acquisition did not survive (see the next note). With the acquisition
   mended the default is 640 words, every logic bench case passes, and
   ``la_settle`` reads 5.02 time constants at ss. Its transient was lengthened
   from 2200 to 2400 ns, because the decay it records ended 44 ns short of
   the longer wait.

Acquisition lost at some jitter phases and past 150 ppm
   The jitter run at 16 start phases failed at +100 ppm (270 degrees) and
   at -100 ppm (112 and 180 degrees) with ``prbs_errors``, and without
   jitter the sweep found no lock point at +200 and +300 ppm. A tracing
   build of the model, which prints the logic's registers every word and is
   not kept in the project, was run on the logic bench's parameters of the
   case ``lock_jitter`` at commit f4c93c6 (model). It showed two causes.

   At +300 ppm the data moved 1.2 codes while the sweep dwelt 4 words on a
   code, so the sampling phase went backwards against the data by 0.45 ps
   a step, 16 codes over the 71 steps. The one vote reversal that the
   sweep met ran from down to up, which the lock-point shape rejects, and
   the sweep ended with no lock point.

   At +100 ppm and 225 degrees (and at -100 ppm and 112.5 degrees) the
   sweep found its lock point at code 36 about 170 words before the walk
   ended there. In that time the data drifted 17 codes at 100 ppm and the
   jitter moved it further, so the loop started 27.5 ps from the lock point,
   next to the unstable crossing (12.6 ps from it at -100 ppm). The votes
   stayed one-sided for 28 words and wound the integrator to its limit of
   one code a word, and the loop swung between the limits, slipping a UI
   each half swing, for about 1,000 words. The acquire state ended after its
   256 words on a word when the integrator happened to be off its limit, so
   the PRBS check ran during the swing and counted 137 errors.

   The sweep now steps one code a word, and the first lock point with a
   score of 64 ends the scan, so the loop starts about 25 words after the
   lock point was seen. Over 71 codes it covered 41 codes of relative phase
   against 0.42 code a word of drift, barely more than the 40 that a lock
   point can need, and in ``make jitter-phases`` at commit a4f2085 two of 96
   start phases at ss (+100 ppm, 22.5 and 30 degrees) found no lock point in
   the first sweep and locked on a retry. Over 96 codes it covers 56, and
   the same 96 phases on the same parameters locked without a retry
   (``lanemodel jtol --phases 48`` on the tree of commit 96bc34b with the
   sweep lengthened, model). The PRBS check starts only
   after four windows of 32 words in a row with a net vote within 416
   (13 a word); a tracking loop read at most 332 under the specified jitter,
   and the swing above 476 to 519 in most windows. A failed check, an
   acquisition that never tracks or a sweep without a lock point trains again
   from the sweep, up to RETRY_LIMIT times. On the same parameters every one
   of 32 start phases at +-100 ppm and every offset from -300 to +300 ppm
   in steps of 50 locked, but one (+100 ppm, 0 degrees) only after a retry:
   the loop started 10 codes from the lock point, wound its integrator up
   and swung until the acquire time-out, and locked on the retry at 6.7 us.
   The loop now pulls in on its proportional path alone for the first 64
   words of the acquire state, and every phase locked without a retry in
   2,394 to 2,577 words (tracing build at commit 86160d8).

Loop swinging after lock
   With an integral gain of 1024 (1/64 code a word), the model estimated an
   error rate of 2.1e-6 at ss with 100 ppm and 0.4 UIpp at 4 MHz. At some
   jitter start phases the loop fell out of its dither into a swing of up
   to 26 ps at the jitter frequency, and was still swinging when the
   sequencer reported lock. The integrator followed the jitter's slew too
   slowly, so the slew it left was about one proportional step, and less on
   the narrowest interpolator steps. An integral gain of 2304 leaves about
   twice that margin, and the estimate at ss is 1.7e-63 on the model.

Mismatch decks with the slicers as loads
   With the four slicers clocked as loads in the clock-path mismatch decks,
   one seed's clock changes moved by at most 0.05 ps at tt while the run's
   cost doubled. The mismatch decks leave the slicers out, as the clock
   table's deck does.

Sweep too slow at 100 ppm
   A sweep dwelling longer at each code saw the lock point drift by more
   than its own pace at 100 ppm, read the vote profile in reverse order and
   picked the unstable crossing. The sweep then dwelt 4 words a code, which
   still fell behind past 150 ppm (see 'Acquisition lost at some jitter
   phases and past 150 ppm'), and now dwells one.

Sampling instants late at ss
   The model's sampling instants read 3.8 to 4.7 ps early against a swept
   data step through interpolator, buffer and slicer at ss, and within
   1.4 ps at tt and ff. The aperture was measured on a lone slicer, fully
   precharged, on an unloaded copy of the buffer output, and read at the
   StrongARM's own nodes. At ss the slicers' clock load (+1.6 ps), the
   slower loaded edge (+0.5 ps), the slicer's state after earlier cycles
   (+0.7 ps) and the latch holding its previous decision (+1.0 ps) added up
   to the error. The aperture deck now drives a real buffer with its loads
   and reads q after three cycles of alternating decisions, and the
   instants agree within the direct search's 0.5 ps at every corner.

Trim search at ss
   The trim deck read the latch 35 ps after the clock, which held at tt,
   and stopped at ss with a threshold at the edge of its search window. The
   slicer is slower at ss (46 ps clock to q at 2 mV), so the deck reads 60 ps
   after the clock with wider windows, checked at ss against a read of q
   85 ps after the clock within 0.05 mV.

Trim search thrown off by the slicer's hysteresis
   With the TIA feedback resistors entered ten times too large, a change
   that leaves the slicer deck itself untouched, the block stage stopped at
   ss on trim code 2 at the edge of its window. The LA's common mode moved
   by 14 uV, and with about 1.7 mV of hysteresis the threshold at code 1
   read 0.66 mV instead of 2.04 mV, below the one at code 0, so the slope
   that predicts the next window came out negative. A threshold at the edge
   of its window is now searched again in a window four times wider about
   that edge, up to four searches; code 2 then reads 3.40 mV against
   3.42 mV in the clean run (``signoff sim`` of the model bench at ss,
   2026-12-21, schematic). Only a threshold still at the edge after four searches
   stops the stage.

Aperture step off the slicer's threshold
   The lane bench at ss with every wire load and route doubled stopped in
   the block stage's aperture deck with the sampling instant past both of
   its searches (448.9 ps, 27.6 ps after the loaded clock's rise, commit
   d7af212, schematic). The deck stepped the data by 5 mV about the trim
   deck's code-0 threshold, which comes from a resistive drive on a replica
   clock. On the deck's own loaded clock, with the input held at each trial
   level, the slicer's threshold reads +0.82, -1.13 and +0.66 mV from the
   trim deck's at tt, ss and ff, and the off-centre step had read the
   aperture 1.50 ps early at tt and ff and 2.25 ps late at ss. The deck now
   bisects that threshold first, over two steps either side of the trim
   deck's, and steps about it. A threshold at an end of that search stops
   the block stage. The aperture reads 3.14, 4.28 and 2.38 ps at tt, ss and
   ff against 1.64, 6.53 and 0.88 before, and the edge slicers' shift d_e
   +0.18, +0.19 and +0.11 ps against +1.67, -2.04 and +1.49, so the centred
   step and the limited crossing agree within 0.2 ps (``signoff sim`` of the
   model bench at commits fe32fa7 for tt and 5d2b184 for ss and ff against
   commit f4c93c6, schematic, each stopped after the block stage).

Small-step aperture unresolved on the doubled clock route (open)
   With the threshold centred, the copy with the loads doubled reads the
   threshold 0.59 mV below the trim deck's at ss, not 2.5 mV, and the 5 mV
   step's instant stays late. A second search over the 16 ps beyond the
   first window ended at 448.6 ps, 27.4 ps after the loaded clock's rise,
   just inside its end, and the lane bench then ran through and read 91
   errors in 264 bits (commit fe32fa7). That instant is not a sampling
   instant. A 20 mV step gives 4.9 ps and the edge deck's limited crossing
   4.8 ps, while the 5 mV step follows the input to the end of a 32 ps
   second search, whether q is read 85 or 120 ps after the reference edge
   (scratch runs of the deck in that copy at commit 5d2b184). On the doubled
   route's slow clock edge the slicer has not resolved 2.5 mV of overdrive
   by the read. The second search now spans 32 ps, but in the 2x run at
   commit e90775f (``tools/wireloads.py run``, schematic) it ended at
   464.6 ps, 0.4 ps inside its end, which passes the block stage's check of
   0.2 ps against a search step of 0.25 ps, and the stage stopped one deck
   later, in the edge deck, with no falling-edge instant. Whether the lane's
   errors come from the same slow resolution is not measured.

Edge slicers vote away from the data slicers' instant
   In the CI run of 2026-12-21 at commit f4f4e49, the transistor lane's net
   early-late votes through the logic disagreed in sign with the model's at
   ss and ff (schematic deck, model training run). Read bit by bit against the
   deck's own slicer input, the edge slicers' decisions matched an ideal
   slicer at the clock table's instants moved +2, -2 and +2 ps at tt, ss
   and ff (95, 100 and 94% of transitions; 59, 88 and 45% unmoved). The
   clock table's instants come from a data step of 5 mV; an edge slicer
   decides on a limited crossing at 9 to 14 mV/ps, and there the
   StrongARM's flip point differs from the small step's by about 2 ps,
   later at tt and ff and earlier at ss. The block stage now drives a
   slicer on the loaded buffer from the front end itself through a rising
   and a falling crossing, bisects each, and the model moves the edge
   slicers' instants by the mean shift (+2.35, -2.10 and +1.76 ps, edge
   deck on the schematic, CI run at commit 0d50d1b). The CDR's lock
   point on the model moves with it by about one code.

Circuit fault beyond what the block stage can measure
   A circuit fault for the jitter-tolerance row must leave every block deck
   measurable at every corner, because a block stage that stops is an error
   and not a catch. Each slip below was run as ``signoff sim`` of the model
   bench at tt, ss and ff on 2026-12-21 (schematic, model). With the TIA
   feedback resistors ten times too large, the edge deck found the flip
   outside its first window at every corner and outside its second search
   too; that second search then moved a flip found below its window to the
   wrong side (mended since, see below). Rerun alone at tt with the mended
   deck (2026-12-21, schematic), the falling crossing's flip lay 15.6 ps
   from the aperture and the rising one beyond the 45 ps of both searches,
   so the stage still stops. Ten times too small, the stage ran through at ss
   (input-referred noise 13.6 uA against 2.93, PRBS errors on the model,
   jitter tolerance 0.5), but at tt the slicer-input crossings in the edge
   deck stayed at the same times whatever the pattern's timing (at 516 ps
   for every falling edge tried), following the clocked slicers' kickback
   rather than the pattern, and the deck stopped at tt and ff. One input
   device of the slicer at 120 fins moved the threshold by 12.5, 39.7 and
   0.8 mV at tt, ss and ff and stopped the aperture search at every corner.
   Clock buffer slips (first stage at 1 fin, coupling capacitors at 3 fF,
   third stage at 60 and 80 fins), run on the block stage's delay deck alone
   at ss with its noise and transient, raised the clock path's jitter by at
   most 2.3 times, short of the 2.5 that the row's 15 sigma margin at ss
   needs. The planted fault wires the trim cells to
   the opposite side of the input pair, which leaves every deck at trim 0
   untouched and makes the logic's offset search end at its range.

Edge deck's second search on the wrong side
   The edge deck's second search moved the window for a flip below the
   first one, and then read the moved window as one the flip had left at
   its top, so it searched 40 ps above instead of below. It did not touch a
   clean run, where no flip leaves its first window. Each side is now read
   before either window moves.

Trim table blind to the trim's direction
   The trim table's fit took each sign's direction from the sign of the
   code, not from the measurement, so a trim wired the wrong way would have
   reached the model as a working one. Each sign now moves the threshold the
   way its code 31 was measured to; the tables at tt, ss and ff of the CI
   run come out the same to the last digit.

Offset bench gain read from an operating point
   The offset bench held the offset loop at its zero-input state with
   ``.ic``, but an ``op`` ignores ``.ic``, so the loop cancelled the probe and
   the LA's gain read 0.40. Every level is now read at a transient's
   operating point.

Slicer flips moved by a neighbouring slicer (open)
   With several slicers probed in one run, 31.25 ps apart, the trimmed flip
   of d1 at tt, seed 1, read -0.91 mV and -1.80 mV under two probe
   schedules. Each run of the offset bench now clocks one slicer, and no
   bench bounds the neighbour's effect.

Slicer hysteresis (open)
   At ss the slicer's threshold at trim 0 reads +0.86 mV with its output
   latch starting from the operating point and -0.86 mV starting with q low,
   and the sampling instant moves about 1 ps with the previous decision. The
   model takes one threshold and one instant a slicer, so the trim table at
   ss is uncertain by about 1 mV.

Logic flow
----------

Population count on the platform's half adders
   The flow's hold repair stopped with ODB-1200 on a half adder that the
   platform's adder map put into the vote's population count. The adder
   map is left empty, so adders are mapped as plain gates.

Crossing registers found by name
   The SDC found the 70 slot 3 registers by their names, and after the tree
   was built the pattern matched 140 cells, because the flow names each
   register's tie cell after it. The SDC now takes the cells of the
   registers' clock pins, and stops if it finds other than 70.

Design-rule deck on the kit's own cells
   The KLayout deck had not finished after 12 minutes on its rules below
   M2, which check the cells that the kit draws. The flow script runs a
   copy of the deck with the rules from M2 and V1 up.

Design-rule deck on one core
   The run-time deck took 15.5 minutes on one core although it asks for
   four threads, because it runs in deep mode, and two enclosure checks of
   V1 by M1 took about 600 s of its 928 s. Tiled flat mode on four threads
   took 572 s and counted each via master's markers once for every
   instance (9,178 against 182 on the same layout), so deep mode is kept.
   The two enclosure checks now run in decks of their own beside the rest,
   and the three give the same 182 markers by rule on the layout of the CI
   run at commit 6cc89a4, in 343 s.

Word clock late at its registers
   With the word clock taken from ``slot[1]``, which synthesis had merged
   with the divider, through an INVx1 into its buffer, the word clock
   reached its registers about 520 ps after ck2 reached the crossing
   registers at the slow corner, and 158 crossing endpoints missed hold
   (-0.345 ns slow, -0.179 ns fast, ``make flow`` on the logic at commit
   503199d). The flow's hold repair stopped with RSZ-0064. With the word
   clock on a flop of its own the misses read -0.258 ns slow and -0.135 ns
   fast in the CI run at commit 6cc89a4 (extracted routed layout): its tree
   has 1,100 sinks against 181 on ck2 and reaches its registers 475 ps
   after its source edge against 77 ps for ck2. The repair stopped again,
   because it backs out a hold buffer that raises its driver's slew or
   lowers the worst setup slack below the margin, and one pass inserted
   none. The crossing registers now load on the fall of ck2, which moves the
   zero-cycle hold check half a ck2 cycle after the word clock's edge, and
   the path from ck2's reset into the word reset's synchroniser is declared
   false, since the word clock is still until after that reset's release.
   ``make flow`` at commit ed9f638 reads hold slack +0.053 ns slow and
   +0.021 ns fast, and for the crossing alone hold slack +0.200 ns slow and
   +0.212 ns fast and setup slack +0.136 ns slow. The worst hold slack lies
   in the ck2 shift registers and the word reset's synchroniser, and the
   worst setup slack at the slow corner is the reset's recovery at the
   crossing registers.

Crossing load enables in half a cycle
   The first flow run with the crossing registers on the fall of ck2 kept
   their load enables as decodes of the slot counter. An enable then had
   half a ck2 cycle to reach 64 registers, and the repair after the tree
   left the slow corner's setup slack at -0.047 ns on those registers. The
   enables are now registered on the fall before the load.

Layout faults that the flow absorbed
   Three planted slips in the SDC were run through the whole flow on
   planted copies before one was kept, the first at commit 503199d and the
   others at 5353a54, timed on the extracted routed layout except the
   third, whose figure is the flow's own report before its last timing
   step, where that run was stopped. Dropping
   the crossing's hold multiplier was caught only by a hold row that fails
   without it too. Dropping the crossing's exception left the slow
   corner's setup slack at -0.003 ns, because the flow's repair nearly
   closed the crossing in one ck2 cycle. An output delay of four fifths of
   the word period read +0.004 ns in the flow's report; the likely cause,
   not traced, is that an output port's capture clock carries the word
   clock's source latency. The kept fault types the demultiplexer's
   48.1 ps as 481 ps, which left the slow corner's setup slack at
   -0.284 ns in the CI run at commit 6cc89a4.

Design-rule markers of the routed logic
   ``make flow`` at commit 8f5aee1 left 0 router violations and 149 KLayout
   markers: M4.S.5 112, V1.S.4 27, M4.S.3 2, M5.S.5 2, V5.M6.AUX.2 3,
   V4.M5.AUX.2 2 and V2.M3.AUX.2 1. Each run below is ``make flow`` on the
   extracted routed layout, with the counts by rule from the deck's report.
   Every one kept setup and hold slack at both corners and no unconstrained
   endpoint.

   - The M4.S.5 and M5.S.5 markers were wire ends of two nets on adjacent
     tracks that overlapped by 1 to 22 nm. The kit's LEF keeps corners out
     of a zone 24.25 nm beside each M4 and M5 line end, which OpenROAD reads
     as 24 nm on the 1 nm grid, so the zone ended on the neighbouring
     track's edge. A run-time copy of the LEF gives it 25 nm (commit
     9c7809e): 34 markers, V1.S.4 26, M4.S.3 2 and the six AUX markers. A
     second run of the same files gave the same 34.
   - The V1.S.4 markers were a V1 at an M2 wire's end diagonal to one
     inside a wire on the next M1 column and M2 track, 25.5 nm corner to
     corner against 27. With every V1 spaced 27 nm in the run-time LEF, on
     the stock grid, 16 markers remained: V1.S.4 2, M4.S.3 6, M4.S.4 2 and
     the six AUX markers. The two V1.S.4 markers lie inside the kit's
     DFFASRHQNx1 cell, between two V1 that the kit draws. They were in
     every earlier count too.
   - The AUX markers lay in the power grid's via masters and in the kit's
     VIA56. The deck wants a cut as wide as the metal above it across that
     metal's run. The stock grid puts two or more 24 nm cuts under 120 nm M5
     and 288 nm M6 stripes, and the deck checks V5 against M6 as if M6 ran
     upright, though the kit's M6 runs across, so no V5 inside an M6 wire
     can pass. The M4.S.3 and M4.S.4 markers were signal wire ends 15 to
     19 nm from the tips of the grid's M4 pads, which sit off the M4
     tracks, 42 nm across from the wire. A grid of the project's own (M5
     stripes of 0.216 um, where the kit's rule M5_M4widePWR0p864 puts one V4
     bar across the stripe; one V2 and one V3 a stack; no M6; pins on M5),
     with signals routed on M2 to M5, left 32 markers, all V1.S.4. With the
     27 nm V1 spacing as well, it left 8: V1.S.4 2 in the kit's cell, and
     M4.S.3 5 and M4.S.4 1 at the new grid's 216 nm M4 pads, still off the
     tracks.
   - M4.S.3 and M4.S.4 ask 40 nm between the tips of any two M4 shapes
     less than 48 nm apart across. The run-time LEF's M4 line-end zone is
     now 48 nm wide instead of 25, which reaches the off-track pads. The
     flow files of commit 0dc84d2 left 2 markers, the two V1.S.4 in the
     kit's DFFASRHQNx1. Setup slack was +0.022 ns slow and +0.131 ns fast,
     and hold slack +0.051 ns and +0.021 ns.

   Every one of the logic's 1,299 registers was a DFFASRHQNx1, because its
   resets were asynchronous and the kit has no other flop with a reset.
   Cut out of the kit's GDS alone, under the same decks, DFFASRHQNx1
   carries two V1.S.4 markers and each of the rising-edge flops one, so a
   synchronous reset on those flops would still leave markers, and the
   falling-edge flops carry none (``make flop-markers``). The logic now
   uses only falling-edge flops, clocked from an inverter at the root of
   each clock, with synchronous resets, and the flow keeps every other flop
   out of synthesis. The flow bench at commit 0e59f88 left 0 router
   violations and 0 KLayout markers, with setup slack +0.019 ns slow and
   +0.135 ns fast and hold slack +0.074 ns and +0.028 ns.

Synchronous ck2 reset into the crossing registers
   The first flow run on the falling-edge flops (``make flow`` on 3
   threads at commit e3cf5d3, extracted routed layout) read setup slack
   -0.0118 ns at the slow corner, from the ck2 reset's synchroniser into
   the crossing registers. With the reset synchronous, that path runs from
   a rise of ck2 to the next fall, half a cycle, into 72 registers. The
   crossing registers now take the reset from a flop of their own on the
   fall of ck2, as their load enables do. The same run counted one
   unconstrained endpoint, the data pin of the reset's first synchronising
   flop, whose only path came from ``rst_n`` and was declared false. That
   input now has an input delay of 0 against ck2 for a setup check, with
   its hold check and its paths into the word clock declared false.

Word-clock buffer without supply pins
   The flow marks the buffer that carries the word clock dont_touch before
   the floorplan, and OpenROAD's global_connect skips such a cell
   (ODB-0383). In the routed database of the run at commit 8f5aee1 its VDD
   and VSS pins had no net. The earlier runs used the same script and were
   not checked. Its rails abut the row's rails in
   the drawn layout, but a netlist comparison would fail and the
   power analysis left it out. The flow now connects the supply pins before
   it marks the cell.

Second lane
-----------

Pair deck stopped at ss
   The first pair bench at ss stopped at 6.48 ns of its 22 ns pair deck
   with ngspice's time step too small (``signoff sim`` of bench ``pair`` at
   commit 3812b28, schematic), while the same decks at tt and ff ran
   through. ngspice named the branch current of the source on lane B's D1
   trim line, which drives only gates and is judged against the absolute
   current tolerance of 1 pA. Second-order gear passed that point but ran
   at about a third of the speed, and an absolute current tolerance of
   0.1 nA with the trapezoidal rule passed it at the same speed as before
   (scratch copies of commit 8d33999 at ss). The pair bench's decks now use
   0.1 nA, far below every device current that sets a figure. The tt and
   ff runs at commit 67b1649 ran with the default tolerance.

Pair bench over its CPU plan
   The plan took the pair deck as twice the lane deck, but at tt it cost
   2011 CPU s against 783 for lane A alone over the same 22 ns (``make pair``
   at commit 67b1649, schematic). Twice the devices double each Newton
   iteration, and both lanes together need about 1.5 times the iterations a
   time point, because every node of both lanes must converge before ngspice
   accepts the point. The bench took 92 CPU minutes at tt against 80. This is
   open, and no attempt to cut it is recorded.

Reset release without a current step
   The reset-step deck was planned as the mode change that rings the shared
   supply, but the lane's reset holds only the divider, so B's current moved
   by -0.09 mA at tt and -0.27 mA at ff when B left reset (``make pair`` at
   commit 67b1649). A lane powering up would step about 12 mA, and the lane
   has no power-down state to release. This is open (pending
   ``pair-power-step``).

Continuous integration
----------------------

CI past its two hours
   The CI run at commit c155b78 took 172 minutes on the 8-core machine, and
   a later CI run, at commit d19b273 (documents changed only), was stopped
   at two hours before it ended. The
   rows took 7308 s: the pair bench at ss (4412 s of wall, 8762 CPU s of
   ngspice) started about 47 minutes in, because sign-off starts the runs in
   the order of the rows and the pair's rows came after the
   specification's, and the flow took 3066 s on 4 threads, 27 minutes of it
   in the router. The faults took 2651 s more, nearly all of it the flow run
   again for ``input_delay_typo``. That machine also ran the lane deck at
   about 60 CPU s a ns against about 37 in earlier runs. Three changes cut
   it: the pair bench left CI for ``make pair``, which judges its rows at
   tt, ss and ff with ``signoff run`` on a configuration of its own
   (``benches/pair.toml``); the flow runs on all the machine's threads, which
   leaves every stage's database the same (the route took 688 s on 8 threads
   in a scratch flow run at commit d19b273, against 1618 s on 4 in the CI
   run at commit c155b78); and the block stage runs the front-end decks and
   the lane start beside its clock decks (about 720 s of wall for the stage
   in ``signoff sim`` of the lane bench alone at tt, whose decks take about
   1100 CPU s one after another), and is measured once a corner for the lane
   and model benches, which read it from ``build/blocks`` under a hash of
   its inputs (those ``signoff sim`` runs of the lane and model benches at tt
   gave the same figures as the CI run at commit c155b78, schematic). The CI run at commit 4c6fecd then took 116 minutes: rows 4064 s,
   faults 2375 s. That is only 4 minutes inside the two hours and far over
   the 30 minutes that CI aims at, and it stays open (pending ``ci-time``).
   The side decks slowed the first runs, so the flow started 1023 s into the
   rows against 681 s before, and ``lane20`` ended last.
