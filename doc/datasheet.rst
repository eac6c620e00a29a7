tulip-lock receive lane
=======================

tulip-lock receives 16 Gb/s NRZ photocurrent from a spatially modulated
detector and delivers a 32-bit word at 500 MHz, retimed by its own bang-bang
clock and data recovery. Four half-rate slicers feed a transistor 1:4
demultiplexer, whose 16 bits at 2 GHz go to the logic. The logic finishes the
1:4, steers the two phase interpolators and trains the lane. A bit-by-bit C++
model around the Verilated logic trains the lane at each corner and estimates
its jitter tolerance. The analog blocks are schematics on the ASAP7 0.7 V
predictive FinFET models with estimated wire loads of 0.15 fF a net, and
none of them is drawn. The logic is placed and routed in the kit's stock
OpenROAD flow.

Every figure names the run that made it and whether it comes from the model,
from ngspice on the schematic or from the extracted layout. The open items
stand in ``signoff/pending``.

.. table:: Corners

   ======  =======  =======  ============  ========================
   Corner  Supply   Temp.    Passives      Use
   ======  =======  =======  ============  ========================
   tt      0.70 V   25 C     nominal       signed off
   ss      0.665 V  105 C    +20%          signed off
   ff      0.735 V  -20 C    -20%          signed off
   ======  =======  =======  ============  ========================

Four crossed corners lie inside the same ranges and are run as a design
check only (see Crossed corners and wire loads).

Blocks
------

.. table:: Blocks

   =======  ==================================================  ========================================
   Block    Function                                            Design
   =======  ==================================================  ========================================
   bias     A constant-gm loop sets the tails of the gain       Beta multiplier of 64 and 256 fins on
            stages (the TIA, the LA's stages 1 and 2 and its    600 Ohm, swing replica of two 128-fin
            error amplifier). A constant-swing replica sets     devices on 1.95 kOhm at 0.11 vdd,
            the limiting stages (the LA's output stage, dummy   cascoded pmos_slvt mirrors, four lines
            and subtractor, both interpolators) at a fixed      of 16-fin diodes with 1 pF each, 10 uA a
            fraction of the supply over an on-chip resistor.    fin at tt. The bench's ``iref`` ends in
            Each loop has a start-up device that conducts only  a 2-fin diode and sets nothing.
            while the loop is off.
   tia      Differential shunt-feedback TIA on a three-stage    CMOS inverter stages, input 460 nmos_rvt
            Cherry-Hooper. The active feedback Gmf1 from the    and 1000 pmos_slvt fins a side, 600 Ohm
            output into node 1 splits the node 1 and output     feedback, Gmf1 a 24-fin nmos pair,
            poles. Gmf2 through the pole Rz Cz and Gmz into     stages 2 and 3 on constant-gm tails, Rz
            node 2 lowers the core gain below the pole, so the  3.8 kOhm, Cz 290 fF.
            transimpedance rises over the detector's slow
            terms.
   la       Three CML gain stages with low-pass offset          40-fin pairs, loads 1.3 kOhm, 1.8 kOhm
            cancellation into a subtractor at stage 1.          and 680 Ohm, low-pass 1 MOhm and 1.15
            ``cal_en`` moves the output stage's tail to a       pF, dummy pair 32 fins with 1 kOhm a
            degenerated dummy pair that shares the loads.       leg.
   slicer   StrongARM with NAND SR latch and a signed 6-bit     12-fin input pair, 6-fin neutralisers,
            trim by current into the integrating nodes. Two     16-fin clocked tail, binary trim cells
            neutralising devices cancel the input pair's        switched at their gates, 66 devices.
            differential kickback. The trim reference takes
            its gate from the constant-swing line ``vbs``.
   pi       Current-mode interpolator of 16 unit cells, each    10-fin tail a cell (95 uA), 8-fin slvt
            steered to I, Q, Ib or Qb by a 2-bit Gray select.   phase pairs, 200 Ohm loads, inputs
            Code n puts n mod 16 cells on the next phase, so    shaped to near triangles by 1 kOhm and
            one code step flips one select bit.                 150 fF.
   clkbuf   Self-biased CML-to-CMOS converter and inverter      AC-coupled inverter gain stages, 8n/10p
            chain.                                              drivers.
   divider  Divides the data clock by 2 (ck4) and 4 (ck2).      Transmission-gate master-slave toggles
            ``rstb`` sets the phase.                            with NAND and NOR reset.
   demux    Retimes one slicer stream, aligns it onto           Static transmission-gate latches, 1 fin.
            ``clk_db`` and splits it 1:4. Outputs change on
            the fall of ck2.
   clkload  Gate-load copy of the divider and retimer clock     20 fins on clk, 44 fins on clkb.
            pins on the edge clock buffer, so both buffers
            drive the same load.
   =======  ==================================================  ========================================

The lane top (``circuits/lane.sp``) connects one bias block, the TIA, the LA,
two interpolators with their clock buffers, four slicers, the divider, four
demultiplexers and the edge side's ``clkload``.

Retiming
--------

========  ===================  ===================  ===========================
Stream    Decision             First retiming       Alignment
========  ===================  ===================  ===========================
D0        ``clk_d``, 0 ps      ``clk_d``, 125 ps    latch open on ``clk_db``
                                                    high, from 187.5 ps
D1        ``clk_db``, 62.5 ps  ``clk_db``,          latch held open
                               187.5 ps
E0        ``clk_e``, 31.25 ps  ``clk_d``, 125 ps    as D0
E1        ``clk_eb``,          ``clk_db``,          as D1
          93.75 ps             187.5 ps
========  ===================  ===================  ===========================

All four streams change on ``clk_db``, and ck4 and ck2, both from ``clk_d``,
sample them mid-way. On each demultiplexer q0 carries the earliest of its
four samples.

Ports
-----

.. table:: Lane top

   ==============================================================  =========  ==================================================
   Port                                                            Direction  Description
   ==============================================================  =========  ==================================================
   ``inp``, ``inn``                                                in         illuminated and shielded detector strips (pads)
   ``ip``, ``in``, ``qp``, ``qn``                                  in         8 GHz quadrature clocks, Q 90 degrees after I
   ``iref``                                                        in         20 uA from the bench into a 2-fin diode, which
                                                                              sets no current
   ``cal_en``                                                      in         high during slicer offset calibration
   ``rstb``                                                        in         divider reset, active low
   ``seld[31:0]``, ``sele[31:0]``                                  in         cell selects of the data and edge interpolators,
                                                                              cell k on ``sel[2k+1:2k]`` (I 00, Q 01, Ib 11, Qb
                                                                              10)
   ``trd0_[5:0]``, ``trd1_[5:0]``, ``tre0_[5:0]``, ``tre1_[5:0]``  in         slicer trims, bit 5 the sign (1 negative), bits 4
                                                                              to 0 the magnitude
   ``d0q[3:0]``, ``d1q[3:0]``, ``e0q[3:0]``, ``e1q[3:0]``          out        demultiplexed data and edge samples, changing on
                                                                              the fall of ck2
   ``ck2``, ``ck2b``                                               out        2 GHz clock of the logic, which captures on the
                                                                              rise of ck2
   ``vdd``, ``vss``                                                supply     0.7 V, 5% either way
   ==============================================================  =========  ==================================================

Logic
-----

The logic (``rtl/``, top ``lane_logic``, sources in compile order in
``rtl/files.f``) runs on ck2 and on a 500 MHz word clock that it divides
from ck2 in a flop of its own. It assembles four ck2 cycles of the
demultiplexer outputs into a 32-bit data word and a 32-bit edge word, votes
early or late on every transition, closes a second-order loop through both
interpolators, and trains the lane from reset. Every output is a flop with an
asynchronous reset. The selects reset to data code 0 and edge code 16, both
valid, so the interpolators run and ck2 starts while the logic is still in
reset.

In a ck2 cycle, data bit 2j of the word is ``d0q[j]`` and bit 2j+1 is
``d1q[j]``. Edge bit i lies between data bits i and i+1 (``e0q[j]`` is edge
bit 2j, ``e1q[j]`` edge bit 2j+1), and edge bit 31 lies between data bit 31
and bit 0 of the next word. On a transition, an edge sample equal to the
earlier bit votes up (the clock is early, and a larger code moves it later),
and one equal to the later bit votes down. The word, and the vote counts of
its first three ck2 groups, cross into the word clock from registers that
load on the fall of ck2 and hold for four ck2 cycles.

.. table:: Ports of ``lane_logic``

   ==================================================  =========  ========  ============================================
   Port                                                Direction  Width     Description
   ==================================================  =========  ========  ============================================
   ``ck2``                                             in         1         2 GHz clock from the divider
   ``rst_n``                                           in         1         reset, asserted low asynchronously, released
                                                                            through two ck2 and two word-clock flops
   ``d0q``, ``d1q``, ``e0q``, ``e1q``                  in         4 each    demultiplexer outputs, captured on the rise
                                                                            of ck2
   ``reg_write``, ``reg_address``, ``reg_write_data``  in         1, 5, 16  register bus, taken on the rise of
                                                                            ``word_clk``
   ``reg_read_data``                                   out        16        data of ``reg_address``, one ``word_clk``
                                                                            later
   ``seld``, ``sele``                                  out        32 each   interpolator cell selects (edge code = data
                                                                            code + 16)
   ``trim_d0``, ``trim_d1``, ``trim_e0``, ``trim_e1``  out        6 each    slicer trims, bit 5 the sign (1 negative),
                                                                            bits 4 to 0 the magnitude
   ``cal_en``                                          out        1         high while the offset search runs
   ``word_clk``                                        out        1         ck2 divided by 4
   ``word``                                            out        32        received data word, bit 0 the earliest
   ``locked``, ``failed``                              out        1 each    sequencer in its locked or failed state
   ==================================================  =========  ========  ============================================

Sequencer
~~~~~~~~~

Training starts by itself after reset, because ``run`` resets to 1. Every
state has a time-out register and a fail reason of its own.

=====  ===========  ==========================================  ====================  ======
State  Name         Leaves when                                 Time-out register     Reason
=====  ===========  ==========================================  ====================  ======
0      idle         ``run`` is set                              none
1      calibrate    the search is done (reason 2 if a range     TIMEOUT_CALIBRATION   1
                    flag is set)
2      offset wait  OFFSET_WAIT words after ``cal_en`` fell     TIMEOUT_OFFSET_WAIT   3
3      sweep        all codes visited (reason 5 if no lock      TIMEOUT_SWEEP         4
                    point)
4      walk         the chosen code is reached                  TIMEOUT_WALK          6
5      acquire      CDR_SETTLE words have passed and the        TIMEOUT_ACQUIRE       7
                    integrator is off its limit
6      PRBS check   the checker locked, then PRBS_CHECK_LENGTH  TIMEOUT_PRBS          8
                    words with at most PRBS_ERROR_LIMIT errors
                    (reason 9 otherwise)
7      locked       ``run`` cleared or ``manual`` set           none, tracking
8      failed       ``run`` cleared or ``manual`` set           none
9      manual       ``manual`` cleared                          none
=====  ===========  ==========================================  ====================  ======

The offset search runs on all four slicers at once, by successive
approximation on the offset-binary code u = trim + 32 from bit 5 down. Each
step applies the trial trims, discards 8 words, counts the slicer's 16
samples a word over CALIBRATION_DWELL words with ``cal_en`` high, and decides
in one more word. A strict majority of ones keeps the bit, because the
threshold is then still below the input. A search that ends at u = 0, 1 or 63
sets that slicer's range flag and fails calibration with reason 2. The
residual offset lies between zero and one trim step below zero.

The sweep steps the data code by one every SWEEP_DWELL words over 71 codes
and sums the net vote at each code, credited to the code set 6 words earlier
to cover the pipeline. Every code c with an up sum at c - 1 and a down or zero
sum at c is a candidate, scored by the sum of the four codes before it less
the sum of the four from it. The best candidate is the lock point, the first
one on a tie. The logic walks there one code a word and hands over to the
loop.

Clock recovery loop
~~~~~~~~~~~~~~~~~~~

With s the sign of a word's net vote and F' the integrator of the word
before, the loop updates once a word:

=======================================  ======================================
Quantity                                 Update
=======================================  ======================================
integrator F (1/65536 code a word)       F + s ki, saturated at +-65535
step (1/256 code)                        floor(F' / 256) + s kp, clamped to
                                         +-256
accumulator P (14 bits, 8 fractional)    (P + step) mod 2^14
data code, edge code                     P[13:8], (P[13:8] + 16) mod 64
=======================================  ======================================

The clamp moves the code by at most one step a word. The integral's share of
a vote reaches the phase one word after its proportional share, because the
step is formed from the registered integrator. The selects leave 1.5 words
after the last sample of a word. ``hold`` freezes P and F. Cell k of an
interpolator at code n takes phase ((n + 15 - k) / 16) mod 4, Gray coded.
100 ppm moves the lock point 0.1 code a word, and 0.4 UIpp of jitter at
4 MHz has a peak slew of about 0.32 code a word.

The PRBS7 checker (b[n] = b[n-6] xor b[n-7], bit 0 first) predicts each bit
from the seven before it until PRBS_LOCK_RUN error-free words, then runs its
own copy of the sequence so that one bit error counts once. It searches again
one word after a word with more than 8 errors. The generator feeds the
checker in self-test mode.

Registers
~~~~~~~~~

Writes are taken on the rise of ``word_clk`` with ``reg_write`` high. Reads
return the register of ``reg_address`` one word clock later. Unlisted
addresses read 0.

==========  ====================  =====  ======  ===============  ===============================================
Address     Name                  Bits   Reset   Access           Meaning
==========  ====================  =====  ======  ===============  ===============================================
0x00        CONTROL               5:0    0x0001  rw               run, hold, manual, PRBS self-test, skip
                                                                  calibration, inject one error (bit 5 reads 0)
0x01        STATUS                15:0   0       r                state (3:0), fail reason (7:4), range flags of
                                                                  d0, d1, e0, e1 (11:8), locked, failed, checker
                                                                  locked, sweep found a lock point (15:12)
0x02        DATA_CODE             5:0    0       r, w in manual   live data code
0x03        PHASE                 13:0   0x0080  r                loop accumulator, code in 13:8
0x04-0x07   TRIM_D0 to TRIM_E1    5:0    0       r, w in manual   live trims, sign and magnitude
0x08        KP                    8:0    64      rw               proportional gain, 1/256 code a vote
0x09        KI                    15:0   2304    rw               integral gain, 1/65536 code a word a vote
0x0a        FREQUENCY             15:0   0       r                integrator, signed, 1/16384 code a word
0x0b        PRBS_ERRORS           15:0   0       r, write clears  bit errors while the checker is locked,
                                                                  saturating
0x0c        EARLY_LATE            15:0   0       r, write clears  net votes, signed, saturating at +-32767
0x0d        SWEEP_RESULT          5:0    0       r                lock code of the last sweep
0x10        CALIBRATION_DWELL     15:0   64      rw               words counted for each bit of the search
0x11        OFFSET_WAIT           15:0   512     rw               words waited after ``cal_en`` falls
0x12        SWEEP_DWELL           15:0   4       rw               words at each code of the sweep
0x13        CDR_SETTLE            15:0   256     rw               words of the acquire state
0x14        PRBS_LOCK_RUN         15:0   16      rw               error-free words for the checker to lock
0x15        PRBS_CHECK_LENGTH     15:0   1024    rw               words of the PRBS check
0x16        PRBS_ERROR_LIMIT      15:0   0       rw               errors allowed in the PRBS check
0x18        TIMEOUT_CALIBRATION   15:0   1024    rw               time-out of state 1, in words
0x19        TIMEOUT_OFFSET_WAIT   15:0   1024    rw               time-out of state 2, in words
0x1a        TIMEOUT_SWEEP         15:0   1024    rw               time-out of state 3, in words
0x1b        TIMEOUT_WALK          15:0   64      rw               time-out of state 4, in words
0x1c        TIMEOUT_ACQUIRE       15:0   1024    rw               time-out of state 5, in words
0x1d        TIMEOUT_PRBS          15:0   4096    rw               time-out of state 6, in words
==========  ====================  =====  ======  ===============  ===============================================

A time-out must exceed the time its state needs with the other settings, for
example 6 (8 + CALIBRATION_DWELL) words for calibration. In manual mode the
data code and trims come from their registers (set ``manual`` first, then
write them), the loop is held, ``cal_en`` stays low, and the PRBS checker and
the early-late counter keep running on the received words. The lane bench
uses this mode to feed the transistor deck's outputs through the logic.

Integration rules
~~~~~~~~~~~~~~~~~

* The interpolator select registers must reset asynchronously to a valid
  code, without ck2. With eight cells on I and eight on Ib the interpolator
  output cancels, ``clk_d`` stops and ck2 never runs. Release the divider's
  ``rstb`` before the logic's own synchronised reset.
* Step the code by at most one a word, so that one select bit flips at a
  time. The edge code is the data code plus 16.
* Find the slicer trims with ``cal_en`` high, then wait five time constants
  of the offset loop at its slowest corner after ``cal_en`` falls before
  using the slicers. At ss that time constant is 255 ns, so the wait is
  1.27 us (640 words in OFFSET_WAIT). The logic's default of 512 words
  (1.02 us) covers 4.0 time constants and leaves 1.5 mV at the slicers from
  a 70.5 mV start (``la_settle`` at commit 93144b7, pending
  ``la-settle-wait``).
* The trims carry the LA dummy pair's offset, 1.63 mV sigma at the slicers
  (``la_oc`` at tt), into normal operation.
* Capture the 16 demultiplexer outputs on the rise of ck2. They change 21 to
  48 ps after its fall (``demux_r4`` at ff and ss).

Logic layout
------------

The logic goes through the kit's stock OpenROAD flow on the ASAP7 cells
(``flow/``, run by ``make flow`` and by the sign-off's bench ``flow``).
Synthesis maps on the slow library, the flow repairs at the slow and fast
corners, and the bench times the routed layout with its extracted parasitics
one corner at a time with a 5% derate. The SDC is in ps and fF.

.. table:: Constraints

   ============================================  ============================================================
   Item                                          Constraint
   ============================================  ============================================================
   ``ck2``                                       500 ps on its port
   word clock                                    generated, divide by 4, on the output of the kept buffer
                                                 ``capture.word_buffer.buffer``
   crossing from ck2 into the word clock         ``-setup -start 2`` and ``-hold -start 1`` on the 70
                                                 crossing registers alone, which load on the fall of ck2
   demultiplexer outputs                         input delay from the fall of ck2, 48.1 ps max and 21.1 ps
                                                 min (``demux_r4`` at ss and ff)
   register bus and outputs                      400 ps against the word clock, 2 fF a load
   ``rst_n``                                     false path, synchronised on each clock
   ck2's synchronised reset into the word clock  false path, because the word clock is still until after its
                                                 release
   ============================================  ============================================================

.. table:: Routed logic (``make flow`` on the flow files of commit 0dc84d2, extracted layout)

   ==============================================  ============================================
   Figure                                          Value
   ==============================================  ============================================
   cells after synthesis                           9,524, 1,326 um2
   die                                             58.3 um square, 51% utilisation
   routing violations after routing                0
   KLayout markers from M2 up                      2 (pending ``lane:spec:flow_violations``)
   setup slack, slow and fast corner               +0.022 ns, +0.131 ns
   hold slack, slow and fast corner                +0.051 ns, +0.021 ns
   unconstrained endpoints                         0
   worst static drop, VDD and VSS (flow's report)  5.2 mV, 5.0 mV
   wall time, CPU                                  1,040 s on 4 threads, 2,915 CPU s
   ==============================================  ============================================

The word clock's tree has 1,100 sinks against 199 on ck2 and reaches its
registers about 400 ps later than ck2 reaches its own at the slow corner. The
crossing registers therefore load on the fall of ck2, which puts the
zero-cycle hold check of ``-hold -start 1`` half a ck2 cycle after the word
clock's edge. With the crossing alone, ``make flow`` at commit ed9f638 read
hold slack +0.200 ns slow and +0.212 ns fast, and setup slack +0.136 ns
slow. The worst hold slack lies in the ck2 shift registers and the word
reset's synchroniser, and the worst setup slack at the slow corner is the
reset's recovery at the crossing registers.

The power grid is the project's own (written by ``flow/run.sh``). It has
M1 and M2 rails under every row and VDD and VSS stripes of 0.216 um on M5
at a 5.4 um pitch, and the block's supply pins are on M5. Each rail-to-stripe
stack has one V2 and one V3 cut and one V4 bar across the stripe. Nothing is
drawn on M6 or above, and the signals are routed on M2 to M5. An integrating
grid reaches the block's pins on M5. The flow reads a run-time copy of the
kit's technology LEF with three rules of the kit's KLayout deck that the
router did not see: M4 line ends keep other M4 corners 48 nm away across,
M5 line ends 25 nm, and any two V1 are 27 nm apart. The two markers left are
V1.S.4 between two V1 that the kit draws inside its DFFASRHQNx1 cell, which
every register of the logic uses. The design failures give the four
attempts and the counts by rule. The deck's rules below M2 check the kit's
own cells and are left out of the run-time copy, and its two checks of V1's
enclosure by M1 run in decks of their own beside the rest.

.. image:: plots/lane_logic_layout.png
   :width: 60%

Lane model
----------

The lane model (``model/``, built as ``build/bin/lanemodel`` by ``make
model``) steps the lane one bit at a time on a grid of UI/64 and calls the
Verilated ``lane_logic`` once a ck2 cycle, through its ports and register bus
only. Its parameters come from the block decks of ``benches/blocks/``, which
``benches/blocks.sh`` runs at the same corner before the model, so the model
never uses a figure from another corner or an earlier run. Each deck runs in
the ``blocks/`` folder of the bench's run folder and can be rerun there with
``ngspice -b DECK`` while ``ROOT`` names the project root. A missing file,
column or key, or a garbled number, stops the model with exit status 1.

Bit k of the PRBS7 source has its edge at

   t_k = 1 ns + k UI (1 + ppm 1e-6) + (A_pp / 2) UI sin(2 pi f_j t_k + phi)

and holds the PRBS7 mean before the first edge, as the deck's detector does.
The TIA output is the superposition of the measured small step response s of
detector, pads and TIA, with its absolute delay:

   v_tia(t) = sum_k (b_k - b_(k-1)) s(t - t_k)

Each LA stage j is a static limiter followed by its own normalised linear
response h_j, from the stage's measured ramp and small step:

   y_j = h_j * (A_j tanh(x_j / X_j)),   x_1 = v_tia,   x_(j+1) = y_j

The slicer input is y_3 (1 + k_la (v_die(t) - vdd)), with k_la the LA level
per mV of supply and v_die(t) the die supply with the aggressor on, which
repeats its last 2 ns word period after the measured 10.5 ns. Slicer s
samples at

   t_s = m 125 ps + T_s(code) + k_ck (v_die(t_s) - vdd)

where T_s is its measured sampling instant at every code (clock buffer
crossing plus the slicer's aperture) and k_ck the clock path's delay per mV.
The edge slicers sample at T_s + d_e, with d_e the measured shift of a
slicer's flip point on a limited crossing from its aperture, since they
decide at the crossings. A slicer decides one when the slicer input exceeds
its threshold at its trim code, from the measured trim table, and sees zero
differential while ``cal_en`` is high. The 16 samples of a ck2 cycle reach
the logic one ck2 cycle later, as in the lane.

Random jitter is derived, not assumed:

   rj = sqrt((i_n / S)^2 + rj_ck^2)

with i_n the input-referred noise current from .noise at the slicer input,
S the mean slope of the model's own TIA output at its zero crossings referred
to the input (uA/ps), and rj_ck the clock path's own noise at its crossing
over its slope. The error-rate estimate is the mean over every data sample of
Q(m_early / rj) + Q(m_late / rj), where m_early and m_late are the distances
from the sampling instant to the waveform's own threshold crossings on either
side, and a wrong decision counts whole. It is an estimate on a noiseless
waveform of finite length, not a count of errors. A lane that never locks
counts 0.5, and an estimate below the smallest double prints as 0 with its
logarithm beside it.

.. table:: Parameter files, measured at each corner by the decks of ``benches/blocks/``

   ======================================================  ================================================================
   File                                                    Contents and deck
   ======================================================  ================================================================
   ``frontend_step.txt``                                   detector, pads, TIA, LA and four slicer loads, a step of 0.1 of
                                                           the pattern swing from its mean with a 10 ps edge, TIA and LA
                                                           stage outputs
   ``la_ramp.txt``                                         LA alone from the TIA's output common mode, ramped from -250 mV
                                                           to +250 mV over 2 ns, each stage's output
   ``la_step.txt``                                         the same with a 5 mV step, each stage's linear response
   ``supply.txt``                                          die supply with the aggressor on, bias, TIA and LA on
                                                           transistors, the clock path's mean current as a sink
   ``clock.txt``                                           both interpolators and buffers with their clock loads, stepped
                                                           through all 64 codes, each slicer's sampling instant after the I
                                                           clock's time zero
   ``clock_mismatch.txt``, ``clock_mismatch_figures.txt``  model bench only: both interpolators and buffers with every
                                                           transistor's threshold drawn from fixed seeds (15 mV for one fin
                                                           over the square root of nfin, four seeds, seed k from tool seeds
                                                           4k to 4k + 3), at data codes 0 and 40, each code an 875 ps
                                                           transient of its own against the matched deck, and the worst
                                                           seed's change of each slicer clock
   ``trim.txt``                                            slicer threshold at every trim code, bisected at 15 codes and
                                                           interpolated between them
   ``figures.txt``                                         input-referred noise, transimpedance, LA level and clock delay
                                                           per mV, clock-path jitter, the slicer's aperture on the loaded
                                                           buffer, and the edge slicers' shift d_e from a full rising and a
                                                           full falling crossing, each bisected in time to 0.3 ps
   ======================================================  ================================================================

The worst mismatch seed is the one with the largest spread of the four
clocks' changes at one code, because a shift common to all four is tracked
by the loop. The model has no offset-loop dynamics, no noise in the waveform
itself, no slicer metastability and no mismatch except the clock path's. The
training run keeps the matched clock table, because the transistor lane it
trains is matched.

Results
-------

The results come from the CI run at commit 6cc89a4 (``.ci/run`` on a fresh
clone, 2026-12-22). The logic layout above, the block figures and the
design checks below name runs of their own. Each table names its run in its caption, so that a later CI
run replaces one table at a time. The model runs on parameters measured on
the schematic in the same run, and the sign-off marks its rows by that
netlist.

Specification's rows
~~~~~~~~~~~~~~~~~~~~

``make corner-table`` generates this table from the values of the CI run at
commit f5ef6f2. The flow rows come from that run's routed logic with its
extracted parasitics (marked configured). The project's own row, the TIA's phase margin,
reads 60.3, 70.5 and 52.8 degrees at tt, ss and ff against at least 45
(``tia_loop``, same run, schematic).

.. include:: corner_table.rst

Lane
~~~~

The lane bench (bench ``lane``) first trains the lane on the model under the
deck's own conditions: 0 ppm, no sinusoidal jitter, the aggressor on, the
deck's pattern and clock phase, and no input noise, because ngspice's devices
are silent in transient. The data code averaged over the last 64 words and
the four trims are then applied to the whole transistor lane: the bench
detector with PRBS7 at 16 Gb/s, the supply network with 1 nF of decoupling
and the 16 mA aggressor at 500 MHz, quadrature 8 GHz clocks with 15 ps edges
through 100 Ohm, and the codes and trims as static levels through 1 kOhm. The
deck compares 264 bits at the demultiplexer outputs after a start-up of 4 ns,
measures the eye at the slicer input over 256 bits, and feeds its outputs
through the Verilated logic in manual mode. The margins are taken from the
data clock's crossing of vdd/2 plus the slicer's aperture.

.. table:: Lane bench (CI run at commit 79aa770)

   ===================================  =========  ===========  ==============  ===========
   Figure                               Source     tt           ss              ff
   ===================================  =========  ===========  ==============  ===========
   data code; trims d0, d1, e0, e1      model      41; 0 0 0 0  9; -1 -1 -1 -1  11; 0 0 0 0
   errors in bits compared              schematic  0 in 264     0 in 264        0 in 264
   eye height at the slicer input (mV)  schematic  333.1        278.4           355.9
   the same (mV)                        model      328.4        283.1           344.4
   eye agreement (%)                    both       1.41         1.68            3.22
   eye width (UI)                       schematic  0.946        0.854           0.954
   the same (UI)                        model      0.960        0.899           0.977
   margin to early, late edge (ps)      schematic  24.6, 34.5   27.5, 25.8      26.6, 33.1
   the same (ps)                        model      27.3, 32.7   29.6, 26.6      28.6, 32.4
   replay: checker locked, errors       schematic  yes, 0       yes, 0          yes, 0
   net votes, deck and model            both       +119, +42    +14, -220       +89, -164
   power without aggressor (mW)         schematic  11.38        8.30            16.88
   energy a bit (pJ)                    schematic  0.711        0.519           1.055
   offset-loop drift at LA input (mV)   schematic  -0.22        -0.17           -0.22
   model step error, of peak (%)        both       21.2         8.6             34.4
   lock in training (us)                model      5.12         5.07            5.08
   deck CPU a bit (s)                   schematic  2.26         2.08            2.33
   ===================================  =========  ===========  ==============  ===========

The replayed checker counts no error over the 128 bits it checks after
locking. The deck's net votes over 8 words agree in sign with the model's
over 64 words at tt, not at ss or ff. The count moves by about 45% of the
transitions per ps of timing, so its sign at the trained code follows about
1 ps of model error (pending ``review-r15-sign`` and
``edge-shift-conditioning``).

.. image:: plots/eye_tt.png

.. image:: plots/training_tt.png

.. image:: plots/bathtub_tt.png

.. image:: plots/bathtub_ss.png

``make plots`` drew these from the tt and ss lane runs of the CI run at
commit 6cc89a4 (``LANE_RUN`` and ``LANE_RUN_SS`` set to their folders),
before the model's LA input carried the offset loop's residual, and they
were not redrawn from the CI run at commit 79aa770. The eye is the tt
deck's slicer input (schematic), folded at one UI with the sampling instant
marked. The training trace is the model's unwrapped data code from reset. It
sits at its reset value through calibration and the offset-loop wait, walks
through the sweep, then settles at the lock point and dithers. The bathtubs
are the model's estimated error rate against the sampling phase at tt and
ss, whose opening below 1e-12 reads 0.77 and 0.58 UI in the CI run at
commit 79aa770 (model).

Jitter tolerance
~~~~~~~~~~~~~~~~

The model bench (bench ``model``) runs the block stage and the clock-path
mismatch run, then the model from reset at 100 ppm with 0.4 UIpp of
sinusoidal jitter at 4 MHz from four jitter start phases (0, 90, 180 and 270
degrees). Each run is recorded for 640 words after lock (1.28 us, one whole
turn of the code at 100 ppm), and a fifth run has 100 ppm alone. The estimate
moves each slicer's clock-table instant by the worst mismatch seed's changes.

.. table:: Jitter tolerance (model bench on parameters from the schematic, CI run at commit 79aa770)

   =======================================  =========  =========  =========
   Figure                                   tt         ss         ff
   =======================================  =========  =========  =========
   error rate, worst phase (at most 1e-12)  2.7e-136   1.4e-40    4.0e-262
   closest sample to an eye edge (sigma)    24.4       12.5       34.3
   random jitter, derived (ps rms)          0.838      1.402      0.643
   supply ripple replayed (mV pp)           15.1       13.4       20.9
   peak phase error, with jitter (ps)       7.54       11.07      7.01
   peak phase error, 100 ppm alone (ps)     6.66       8.43       5.86
   wrong decisions, unlocked runs           0, 0       0, 0       0, 0
   lock from reset, longest (us)            5.11       5.10       5.11
   =======================================  =========  =========  =========

The estimate takes each positive margin gap of ``model/margin_gaps.txt``
(model less deck, per slicer and edge) off the margins of that slicer's
samples, so it is credited with no time margin that the transistors do not
show.

The peak sampling-phase error is the distance from the middle of the open
eye. It exceeds the 5 ps that the sampling budget gives dither and tracking
lag at every corner (pending ``review-r6``), partly because the loop balances
the edge slicers where they vote, about d_e from the data instant.

.. table:: Model parameters (``figures.txt`` and ``trim.txt`` of the model bench, CI run at commit 6cc89a4, schematic)

   ====================================  ==================  ==================  ==================
   Parameter                             tt                  ss                  ff
   ====================================  ==================  ==================  ==================
   input noise to 12 GHz (uA rms)        2.26                2.71                2.31
   transimpedance at 1 MHz (Ohm)         400                 515                 325
   LA level per mV of supply (%/mV)      0.214               0.242               0.200
   clock delay per mV of supply (ps/mV)  -0.037              -0.060              -0.022
   clock path jitter (ps rms)            0.68                1.17                0.42
   slicer aperture (ps)                  1.47                6.31                1.17
   edge slicers' shift d_e (ps)          +1.85               -1.77               +1.29
   threshold at trim -31, 0, +31 (mV)    -40.1, -0.4, +38.9  -40.6, +0.7, +41.8  -40.9, -0.3, +40.1
   block stage CPU (s)                   350                 325                 555
   ====================================  ==================  ==================  ==================

The clock path jitter is read after the clock buffer's second inverter,
because its later stages sit off their trip points in the operating point,
so it probably overstates the jitter. The supply deck draws the clock path's
mean current from an ideal sink (pending ``review-r18``). The block stage's
noise deck runs at 20 points a decade, so it reads above the noise bench.
The bench ``sampling`` checks the clock table against a data step swept
through both interpolators, their buffers and the slicers. It has no row, CI
does not run it, and it was last run on the slicer of 123 devices (design
review, R5).

.. table:: Clock-path mismatch, worst of four seeds (model bench, CI run at commit 6cc89a4, schematic)

   =======================================  ==========  ==========  ==========
   Figure                                   tt          ss          ff
   =======================================  ==========  ==========  ==========
   worst seed                               2           2           2
   spread of the four clocks' changes (ps)  1.81        3.77        1.23
   spread over the seeds, mean, sigma (ps)  1.41, 0.28  2.74, 0.75  0.96, 0.18
   data-to-edge skew change (ps)            1.44        3.13        1.00
   duty change, data and edge (ps)          1.81, 0.36  3.77, 0.91  1.23, 0.31
   INL change over the codes (ps)           0.10        0.17        0.13
   mismatch run CPU (s)                     117         118         117
   =======================================  ==========  ==========  ==========

Slicer offset under mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The offset bench (bench ``offset``) gives every transistor of the four
slicers and of the LA's output stage, neutralising pair and dummy pair a
threshold shift of 15 mV sigma over the square root of its fin count, from
fixed seeds 1 to 4 (16 slicers a corner). The trims come from the logic's own
search with ``cal_en`` high, through the mismatched dummy pair. Each slicer's
offset is then measured from true zero at the LA input with ``cal_en`` low,
as the mean of the flips after a one and after a zero, with each slicer
clocked alone (pending ``offset-neighbour``).

.. table:: Slicer offset at the slicer input (offset bench, CI run at commit 6cc89a4, schematic)

   =====================================  ============  ============  ============
   Figure                                 tt            ss            ff
   =====================================  ============  ============  ============
   worst before trim (mV)                 13.24         13.81         13.04
   worst after trim (mV, at most 10)      3.30          3.50          3.95
   mean and sigma after trim (mV)         -2.17, 0.93   -2.27, 0.87   -1.84, 1.17
   dummy pair at the slicers, worst (mV)  2.22          1.96          2.30
   hysteresis after trim (mV)             0.58 to 0.83  1.14 to 1.33  0.39 to 0.53
   searches ending at the range end       0             0             0
   =====================================  ============  ============  ============

The offsets sit about 2 mV below zero after trim, because the search keeps a
bit only on a majority of ones and so leaves each threshold up to one step
below the dummy pair's level. The worst seed's offsets before trim, given to
the model, calibrate and lock at every corner. Scaled until the largest reads
60 mV, they make the search end at its range with fail reason
``calibration_range`` and that slicer's range flag.

Front end, noise and TIA loops
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The frontend bench (bench ``frontend``) runs the detector, pads, TIA and LA
into four slicers on bench clocks at ss, quiet and with the aggressor. The
noise bench (bench ``noise``) runs .noise on the front end loaded by four
slicers, referred to a current source at the illuminated pad with both
detector shunts and the shielded strip in place, from 120 kHz to 12 GHz at
100 points a decade, and ``lanemeas noise`` integrates each generator by the
trapezoid rule. The bench fails if ngspice's own total differs by more than
2%, if a 500 Ohm resistor alone misses 4kT/R by more than 1%, or if a KLU
solver reaches the decks. ``tia_loop`` breaks each loop of the TIA in turn
and measures its return ratio by Tian's double injection, with the detector
at the pattern's mean, the pads and the LA as load and every other loop
closed. The shunt loop is broken differentially, the same with a second LA
on the outputs, and in common mode, and the least of the three margins is
the row. ``pi`` steps an interpolator through all 64 codes.

.. table:: Front end, noise, TIA loops and interpolator (CI run at commit 6cc89a4, schematic)

   ==========================================================================  ================  =================  ================
   Bench and figure                                                            tt                ss                 ff
   ==========================================================================  ================  =================  ================
   ``frontend`` eye quiet, aggressor (mV)                                                        297.2, 292.0
   ``frontend`` fall (%), width (UI)                                                             1.74, 0.858
   ``noise`` at the slicer input (uA rms)                                                        2.651
   ``noise`` ngspice's total against it (%)                                                      -0.46
   ``noise`` with the TIA output (uA rms)                                                          2.366
   ``tia_loop`` shunt margin: differential, LA doubled, common mode (degrees)  61.2, 60.3, 82.0  70.9, 70.5, 83.1   54.0, 52.8, 79.0
   ``tia_loop`` shunt crossing (GHz), gain at 10 MHz, 1 GHz (dB)               11.5, 10.4, 15.5  6.3, 11.2, 13.8    17.6, 10.1, 14.6
   ``tia_loop`` active feedback at 1 GHz, peak (dB), margin (degrees)          -26.2, +6.5, 88   -23.6, -0.2, none  -29.4, +9.3, 79
   ``tia_loop`` zero path at 10 MHz, 1 GHz (dB)                                -11.9, -18.5      -13.8, -21.3       -11.3, -16.2
   ``pi`` codes, monotonic, INL (degrees)                                      64, yes, 2.73     64, yes, 3.22      64, yes, 3.79
   ==========================================================================  ================  =================  ================

The active feedback's loop gain is small in the signal band and peaks near
the shunt loop's crossing, where it splits the node 1 and output poles. The
zero-nested path's loop gain of about -12 dB below its 145 MHz pole lowers
the core gain there, so the transimpedance rises over the detector's slow
terms. The noise contributions stand with the noise budget.

Per-slicer time margins
~~~~~~~~~~~~~~~~~~~~~~~

The lane bench folds each data slicer's eye at every rising crossing of its
own clock in the 256-bit compared window (``clk_d`` for D0, ``clk_db`` for
D1), plus the aperture that the block stage measured, and prints the eye
width and the margin from the sampling instant to each eye edge. The model's
training run folds its own samples of each slicer at the same code and
trims in the same way. The project's rows bound each margin difference,
model less deck, to 2 ps, the sampling-instant accuracy of the model, and
each eye width difference to 4 ps, the sum of two margins.

The model's LA input carries the offset that the offset loop leaves at the
PRBS7 mean, taken from the slicer input's level in the front-end step deck.
Its early margins still exceed the deck's by more than 2 ps at every
corner, because its slicer-input crossings lead the deck's and its D1
instant lies about 1 ps after the deck's ``clk_db`` crossing (pending
``lane:spec:d0_margin_early_diff``, ``d1_margin_early_diff`` and
``d1_margin_late_diff``). The jitter run therefore takes each positive gap
off the margins of that slicer's samples, from the per-corner table
``model/margin_gaps.txt`` that ``make margin-gaps`` writes from the lane
bench's run folders. A gap where the model shows less margin than the deck
is not credited back.

.. table:: Per-slicer eye on its own clock (lane bench, CI run at commit 79aa770, deck on the schematic)

   =====================================  ===================  ===================  ===================
   Figure (ps)                            tt                   ss                   ff
   =====================================  ===================  ===================  ===================
   D0 early, late margin, deck            25.00, 34.22         27.04, 26.36         26.84, 33.01
   D0 early, late margin, model           27.27, 32.60         29.64, 26.52         28.72, 32.34
   D0 difference, early, late, width      +2.27, -1.62, +0.65  +2.60, +0.17, +2.77  +1.89, -0.68, +1.21
   D1 early, late margin, deck            26.08, 33.09         28.36, 24.96         27.74, 32.09
   D1 early, late margin, model           29.07, 30.81         32.04, 24.07         30.53, 30.57
   D1 difference, early, late, width      +2.99, -2.28, +0.72  +3.68, -0.89, +2.79  +2.80, -1.53, +1.27
   =====================================  ===================  ===================  ===================

Stretch lane at 20 Gb/s
~~~~~~~~~~~~~~~~~~~~~~~

Bench ``lane20`` runs the lane script at 20 Gb/s at the typical corner: the
block stage, the training run and the transistor deck run on 10 GHz
quadrature clocks, and the aggressor at the 625 MHz word clock. The bits are
read at the demultiplexer outputs and replayed through the logic as at
16 Gb/s. The replay is cycle-based, so the logic's timing at a 2.5 GHz ck2
is not covered by it, and the logic's flow times ck2 at 2 GHz only.

.. table:: Lane at 20 Gb/s (bench ``lane20``, CI run at commit 79aa770, tt)

   ===================================  =========  ============
   Figure                               Source     tt
   ===================================  =========  ============
   data code; trims                     model      42; 0 0 0 0
   errors in bits compared              schematic  0 in 272
   eye height at the slicer input (mV)  schematic  318.6
   the same (mV)                        model      326.6
   eye agreement (%)                    both       2.48
   eye width (UI)                       schematic  0.926
   margin to early, late edge (ps)      schematic  19.9, 26.4
   replay: checker locked, errors       schematic  yes, 0
   net votes, deck and model            both       +105, -56
   energy a bit (pJ)                    schematic  0.573
   lock in training (us)                model      4.10
   deck CPU a bit (s)                   schematic  1.94
   ===================================  =========  ============

Model known-answer tests
~~~~~~~~~~~~~~~~~~~~~~~~

Bench ``model_tests`` runs the model's tests, with the lane sources in the
test build, and prints the tests run and the failures as the rows
``model_tests_run`` and ``model_test_failures``. Their known answers are
worked by hand on a synthetic front end whose TIA output is a linear ramp
and whose LA is linear: the crossing slope of a ramp of 8 uA/ps, the clock
shift of a fixed supply offset times the measured ps/mV, the slicer and
demultiplexer slot of each serial bit, and the eye width, margins and error
rate of a known waveform. Five planted faults (``slope_doubled``,
``clock_supply_sign``, ``stream_word_order``, ``stream_edge_swap`` and
``eye_fold_step``) must each fail ``model_test_failures``.

Block figures
-------------

Each block's own bench ran with ``signoff sim`` at tt, ss and ff at commit
93144b7, whose circuits are those of the CI run at commit 6cc89a4. These
benches carry no row and CI does not run them. Every figure is from the
schematic.

.. table:: Front end (``signoff sim`` at commit 93144b7, schematic)

   ===================================================================  ============  ============  ============
   Bench and figure                                                     tt            ss            ff
   ===================================================================  ============  ============  ============
   ``detector_ac`` loss of the difference at 8 GHz (dB)                 4.00          4.00          4.00
   ``tia_ac`` transimpedance (dBOhm)                                    52.3          54.7          50.4
   ``tia_ac`` bandwidth of detector and TIA (GHz)                       14.17         10.33         13.73
   ``tia_ac`` detector and TIA at 8 GHz against low frequency (dB)      +0.29         -0.79         -0.66
   ``tia_ac`` peaking of detector and TIA (dB)                          1.07          1.05          0.66
   ``tia_ac`` power (mW)                                                7.83          5.55          12.11
   ``tia_step`` ringing of a 15 ps step over its plateau (%)            38.8          22.9          42.7
   ``tia_step`` TIA alone from the pad, peak (dB at GHz)                5.1 at 14.2   3.5 at 6.7    6.0 at 22.4
   ``tia_noise`` input noise, output at the TIA (uA rms)                1.88          2.38          1.68
   ``tia_noise`` the same, output at the slicer input (uA rms)          2.26          2.67          2.32
   ``la_ac`` gain (dB)                                                  20.33         16.68         22.10
   ``la_ac`` bandwidth with four slicers (GHz)                          17.76         16.58         19.59
   ``la_ac`` offset-loop high-pass corner (MHz)                         3.64          1.07          8.08
   ``la_cal`` slicer-input residual, ``cal_en`` high (mV)               0.011         0.041         0.005
   ``la_cal`` LA output swing with data (mVpp)                          367           329           391
   ``la_cal_prbs`` slicer-input peak, at the sampling instants (mV)     0.051, 0.049  0.085, 0.080  0.060, 0.030
   ``la_settle`` offset-loop time constant after ``cal_en`` falls (ns)  stops         255           stops
   ``la_oc`` offset-loop range at the LA input (mV)                     64.8          62.2          67.6
   ``la_oc`` dummy-pair sigma at the slicers (mV)                       1.63          1.51          1.70
   ``biasop`` bias power (mW)                                           0.73          0.61          0.94
   ``biasop`` constant-gm and constant-swing lines (uA a fin)           9.87, 10.13   9.52, 7.86    11.05, 13.44
   ===================================================================  ============  ============  ============

The detector's response is three first-order terms (drift 100 uA at 25 GHz,
substrate diffusion 60 uA at 0.3 GHz with 85% on the shielded strip, well
diffusion 22 uA at 1.5 GHz with 50% on the shielded strip) times a double pole
at 15.33 GHz, fitted for 4.0 dB of loss in the difference at 8 GHz, after
"Design of CMOS Receivers for Optical Communications", section 4.2.1. Its
pulse agrees with the inverse FFT of its .ac response within 0.05% of the
peak (``make detector-check`` at tt). ``tia_step`` drives a 20 uA step with a
15 ps edge straight into the illuminated pad, so its ringing and the TIA's
own peak show what the detector's double pole hides. ``la_cal_prbs`` runs the
LA into four clocked slicers with PRBS7 and ``cal_en`` high.
After ``cal_en`` falls, ``la_settle`` fits the offset loop's settling from a
70.5 mV start at ss, and at tt and ff its transient stops with the time step
collapsing at the constant-gm core's gate (pending ``la-settle-wait`` and
``la-settle-fast-corners``).

.. image:: plots/detector_loss.png

.. table:: Clock path (``signoff sim`` at commit 93144b7, schematic)

   =============================================================  ================  ================  ================
   Bench and figure                                               tt                ss                ff
   =============================================================  ================  ================  ================
   ``clk_delay`` bench clock to ``clk`` at code 0 (ps)            52.8              67.9              42.0
   ``clk_delay`` delay against supply, clk and clkb (ps/mV)       -0.026, -0.028    -0.044, -0.047    -0.014, -0.016
   ``clk_skew`` data to edge skew (ps)                            0.19              0.25              0.60
   ``clk_skew`` duty error, data and edge (ps)                    -0.45, -0.41      -1.36, -1.33      +0.29, +0.21
   ``clk_skew`` skew, data duty and half the edge duty (ps)       0.85              2.27              0.99
   ``pi_r7`` ``clk_d`` period over steps 15/16, 31/32, 63/0 (ps)  124.88 to 126.49  124.89 to 126.08  124.87 to 126.36
   ``pi_r7`` ck2 period over the same steps (ps)                  499.97 to 501.48  499.96 to 501.18  499.98 to 501.54
   =============================================================  ================  ================  ================

.. table:: Retiming and slicer (``signoff sim`` at commit 93144b7, schematic)

   ===========================================================  ============  ============  ============
   Bench and figure                                             tt            ss            ff
   ===========================================================  ============  ============  ============
   ``demux_r3`` walking one, errors of 32                       not kept      0             0
   ``demux_r3`` least retiming or alignment slack (ps)          13.2          18.4          10.0
   ``demux_r4`` worst split-flop slack (ps)                     19.8          29.3          14.0
   ``demux_r4`` ck2 fall to q (ps)                              29.8 to 34.5  43.4 to 48.1  21.1 to 25.5
   ``div_tran`` ck2 rise after ck4 fall (ps)                    29.9          42.9          21.7
   ``div_tran`` divider power (mW)                              0.025         0.022         0.030
   ``slicer_tran`` clock to q at 2 mV, 150 mV (ps)              33.4, 25.7    46.4, 34.6    26.0, 19.9
   ``slicer_tran`` power at 8 GHz (uW)                          41.8          33.9          53.6
   ``slicer_tran`` kickback, differential and common mode (mV)  0.55, 24.1    0.52, 15.7    0.62, 35.1
   ===========================================================  ============  ============  ============

``demux_r3`` drives each slicer from its own input source with 2 mV and
150 mV and clocks it from bench pulses through bench CMOS drivers. The flow
constrains the logic's 16 inputs with the ck2-to-q of ``demux_r4``.
The walking-one count of the tt run of ``demux_r3`` was cut from the
command's printed figures and its log was overwritten by the next corner, so
it is not given. The least slack is the hold of the D0 retiming flop or of
the D0 and E0 alignment latch at every corner.

Crossed corners and wire loads
------------------------------

``make crossed`` runs the blocks' short benches, the TIA's loop and step
benches, the bias start-up, the whole lane's operating point and the frontend
and noise benches once at four corners with ``signoff sim`` on the schematic.
ss_cold is ss at -20 C, ff_hot is ff at 0.665 V and 105 C, ss_rc_low is ss
with passives at 0.8 and ff_rc_high is ff with passives at 1.2. In its runs at
commit ac7ddcc (2026-12-21, slicer of 123 devices) 74 of 76 passed. At
ss_rc_low the input noise is 3.45 uA rms against the specification's 3 uA,
because the LA's gain there is 10.3 dB (pending ``crossed-rc-low`` and
``la-gain-spread``), and ``la_settle`` stops at three of the corners (pending
``la-settle-fast-corners``). demux_r3, la_oc, pi_r7, slicer_trim and the
lane, model and sampling benches were not run there.

``make wireloads`` reruns every bench with a row at tt, ss and ff with the
194 wire loads of ``circuits/`` doubled to 0.3 fF, and tables the figures
beside the 1x run in "Margins with doubled wire loads" (2x at commit a28af83,
1x from the CI run at commit df4b274, both with the slicer of 123 devices).
Every row holds at 2x. At ss the lane and model benches stopped in the block
stage's aperture deck, so they have no 2x figure there (pending
``wireloads-ss-lane``).

Budgets
-------

The design is held to the power, device, noise, sampling and CPU budgets
below. The arguments behind them are in the design review, section Budgets.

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

The demultiplexer, and with it the lane, is over its budget (pending
``review-r21``). The lane bench prints the count as ``lane_devices``.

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

The total is the groups' sum in quadrature and is the row's figure.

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

The dither row is 4.7 ps over its budget and the skew and duty row 0.3 ps
(pending ``review-r6``). The model's jitter tolerance, judged with every item
at once on the measured waveforms, leaves 14.4 sigma at ss.

.. table:: CPU (CI run at commit f5ef6f2, quiet 8-core machine, benches in parallel on one core each except the flow)

   ======================================================================  ================  ===========
   Item                                                                    Wall seconds      ngspice CPU
                                                                                             seconds
   ======================================================================  ================  ===========
   ``lane`` at tt, ss, ff (block stage 431 CPU s at tt)                    1550, 1498, 1864  4544
   ``lane20`` at tt                                                        1457              1347
   ``model`` at tt, ss, ff (block stage, mismatch and jitter runs)         722, 675, 1046    2114
   ``flow`` on 4 threads (flow and KLayout decks, CPU s of all tools)      1443              3476
   ``offset`` at tt, ss, ff; ``pi`` at tt, ss, ff                          203, 202, 187;    515 (offset)
                                                                           193, 150, 150
   ``frontend`` at ss, ``noise`` at ss, ``tia_loop`` at tt, ss, ff         320; 5; 2, 2, 3   327
   ``logic``, ``reset``, ``model_tests``                                   12, 1, 13         none
   nine faults (flow, offset, pi, logic and model-test reruns)             1110 in all
   set-up, build, tests, smoke cases, detector check                       about 199
   ======================================================================  ================  ===========

The lane deck of 1,679 devices cost 2.86, 2.68 and 2.77 CPU s a bit at tt,
ss and ff in that run (``cpu_s_per_bit``), against 2.00 to 2.13 in the CI
run at commit 6cc89a4; no other job ran on the machine during the run, and
the cause of the difference is not traced. The rows
took 1864 s and the faults 1110 s, 53 minutes in all with the set-up,
build and tests. The ``lane`` bench at ff is the critical path of the rows.
Every transient and ac deck runs with ``.options klu``, except those that
run .noise and the offset bench's .nodeset decks, which ngspice 45 aborts
under KLU.

Open items
----------

Every open item stands in ``signoff/pending`` with its figures. In the CI run
at commit f5ef6f2 every row passed except the flow's KLayout markers (2,
extracted layout, both inside the kit's DFFASRHQNx1 cell, after four
recorded attempts) and three margin rows of the model against the
transistor lane (model and schematic, two attempts recorded).
The block benches, crossed corners and wire-load copies are design
checks that CI does not run.
