tulip-lock receive lane
=======================

tulip-lock receives 16 Gb/s NRZ photocurrent from a spatially modulated
detector and delivers a 32-bit word at 500 MHz, retimed by its own bang-bang
clock and data recovery. Four half-rate slicers feed a transistor 1:4
demultiplexer, whose 16 bits at 2 GHz go to the logic. The logic finishes the
1:4, steers the two phase interpolators and trains the lane. A bit-by-bit C++
model around the Verilated logic trains the lane at each corner and estimates
its jitter tolerance. The analog blocks are schematics on the ASAP7 0.7 V
predictive FinFET models with estimated wire loads of 0.15 fF a net, and none
of them is drawn. The logic is placed and routed in the kit's stock OpenROAD
flow.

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

Four crossed corners lie inside the same ranges and are run as a design check
only (see Crossed corners and wire loads).

Blocks
------

.. table:: Blocks

   =======  ================================================================  ======================================================
   Block    Function                                                          Design
   =======  ================================================================  ======================================================
   bias     A constant-gm loop sets the tails of the gain stages (the TIA,    Beta multiplier of 64 and 256 fins on 600 Ohm, swing
            the LA's stages 1 and 2 and its error amplifier). A               replica of two 128-fin devices on 1.95 kOhm at
            constant-swing replica sets the limiting stages (the LA's output  0.11 vdd, cascoded pmos_slvt mirrors, four lines of
            stage, dummy and subtractor, both interpolators) at a fixed       16-fin diodes with 1 pF each, 10 uA a fin at tt. The
            fraction of the supply over an on-chip resistor. Each loop has a  bench's ``iref`` ends in a 2-fin diode and sets
            start-up device that conducts only while the loop is off.         nothing.
   tia      Differential shunt-feedback TIA on a three-stage Cherry-Hooper.   CMOS inverter stages, input 460 nmos_rvt and 1000
            The active feedback Gmf1 from the output into node 1 splits the   pmos_slvt fins a side, 600 Ohm feedback, Gmf1 a 24-fin
            node 1 and output poles. Gmf2 through the pole Rz Cz and Gmz      nmos pair, stages 2 and 3 on constant-gm tails, Rz
            into node 2 lowers the core gain below the pole, so the           3.8 kOhm, Cz 290 fF.
            transimpedance rises over the detector's slow terms.
   la       Three CML gain stages with low-pass offset cancellation into a    40-fin pairs, loads 1.3 kOhm, 1.8 kOhm and 680 Ohm,
            subtractor at stage 1. ``cal_en`` moves the output stage's tail   low-pass 1 MOhm and 1.15 pF, dummy pair 32 fins with
            to a degenerated dummy pair that shares the loads.                1 kOhm a leg.
   slicer   StrongARM with NAND SR latch and a signed 6-bit trim by current   12-fin input pair, 6-fin neutralisers, 16-fin clocked
            into the integrating nodes. Two neutralising devices cancel the   tail, binary trim cells switched at their gates,
            input pair's differential kickback. The trim reference takes its  66 devices.
            gate from the constant-swing line ``vbs``.
   pi       Current-mode interpolator of 16 unit cells, each steered to I,    10-fin tail a cell (95 uA), 8-fin slvt phase pairs,
            Q, Ib or Qb by a 2-bit Gray select. Code n puts n mod 16 cells    200 Ohm loads, inputs shaped to near triangles by
            on the next phase, so one code step flips one select bit.         1 kOhm and 150 fF.
   clkbuf   Self-biased CML-to-CMOS converter and inverter chain.             AC-coupled inverter gain stages, 16n/20p drivers.
   divider  Divides the data clock by 2 (ck4) and 4 (ck2). ``rstb`` sets the  Transmission-gate master-slave toggles with NAND and
            phase.                                                            NOR reset.
   demux    Retimes one slicer stream, aligns it onto ``clk_db`` and splits   Static transmission-gate latches, 1 fin, the output
            it 1:4. Outputs change on the fall of ck2.                        latches' last two stages 2 and 6 fins.
   clkload  Gate-load copy of the divider and retimer clock pins on the edge  20 fins on clk, 44 fins on clkb.
            clock buffer, so both buffers drive the same load.
   =======  ================================================================  ======================================================

The lane top (``circuits/lane.sp``) connects one bias block, the TIA, the LA,
two interpolators with their clock buffers, four slicers, the divider, four
demultiplexers and the edge side's ``clkload``, with a route between each
pair of blocks that a net joins.

Floorplan
~~~~~~~~~

The lane is placed as one row with the signal running left to right: the
detector pads, the TIA, the LA, the column of four slicers, the column of
four demultiplexers with the divider beside it, and the logic. The two
interpolators and their clock buffers sit under the slicer column, and the
bias block sits under the TIA, away from the signal row, with its
decoupling. Each analog core is estimated at two gate pitches by one fin
pitch a fin (0.108 by 0.027 um) times five for dummies, taps, guard rings
and local wiring. Capacitors are placed beside their core at about
2 fF/um2 of stacked metal fingers, so they lengthen no route. Analog blocks
are 2 um apart, and the logic is 8 um from the demultiplexer column.

.. table:: Block sizes

   ==========================  ================  ==============================================
   Block                       Core (um)         Beside the core
   ==========================  ================  ==============================================
   tia                         10 x 9            Cz pair (580 fF) above the core
   la                          6 x 6             offset loop capacitors (2.5 pF) above the core
   slicer, four in a column    4 x 3 each        none
   demux, four in a column     5 x 3 each        divider (4 x 4) at the column's foot
   pi                          8 x 8 each        input shaping (0.6 pF) beside each
   clkbuf                      3 x 3 each        coupling capacitors (60 fF)
   bias                        8 x 6             decoupling (6 pF) under the row
   logic                       58.3 x 58.3       routed die of the logic layout
   ==========================  ================  ==============================================

Every net between blocks carries its route as a pi section
(``circuits/route.sp``): half the wire capacitance at each end and the wire
resistance between, scaled by ``res_scale`` and ``cap_scale``. The figures a
micron are the flow platform's layer resistance and capacitance for ASAP7 at
each layer's minimum width. Every route stays on one track, because its
capacitance, not its resistance, loads its driver: at ss the clock edge at
the slicers took 23, 34 and more than 60 ps from 10% to 90% with the clock
route on one, two and four strapped tracks and the first clock buffer,
against 10.5 ps without a route (scratch runs of the block stage's aperture
deck at commit d7614c9, schematic). The clock buffer's drivers were doubled
for the route, which gives 13.7 ps on one track. The table gives the values
at scale 1. ``make wireloads`` doubles every route with the local wire
loads.

.. table:: Routes between blocks

   ===============================  ========================  ===========  ==========  =========================================================
   Nets                             Metal                     Length (um)  R, C        Reason
   ===============================  ========================  ===========  ==========  =========================================================
   TIA outputs to LA inputs         M6                        10           119 Ohm,    the blocks abut, and M6 is the horizontal layer with the
                                                                           1.76 fF     least resistance
   LA outputs to the four slicers   M6, then M5 down the      10 + 8       273 Ohm,    the far end is the farthest slicer gate, so every slicer
                                    column                                 3.13 fF     sees at most this route
   ``clk_d``, ``clk_db``,           M7                        20           251 Ohm,    from the buffer under the slicer column past its slicers to
   ``clk_e``, ``clk_eb``                                                   2.94 fF     the divider and demultiplexers; M7 has the least
                                                                                       capacitance a micron, so the buffer's edge is loaded least
   ``ck2``, ``ck2b`` and the 16     M4                        30           609 Ohm,    the logic's pins are on M4 along its left edge, and 30 um
   demultiplexer outputs                                                   5.68 fF     reaches the farthest of them
   ===============================  ========================  ===========  ==========  =========================================================

The block stage's decks and the front-end, noise and loop-gain benches place
the same routes between the same blocks, so the model's parameters are
measured with them.

Retiming
--------

======  ====================  ====================  ============================================
Stream  Decision              First retiming        Alignment
======  ====================  ====================  ============================================
D0      ``clk_d``, 0 ps       ``clk_d``, 125 ps     latch open on ``clk_db`` high, from 187.5 ps
D1      ``clk_db``, 62.5 ps   ``clk_db``, 187.5 ps  latch held open
E0      ``clk_e``, 31.25 ps   ``clk_d``, 125 ps     as D0
E1      ``clk_eb``, 93.75 ps  ``clk_db``, 187.5 ps  as D1
======  ====================  ====================  ============================================

All four streams change on ``clk_db``, and ck4 and ck2, both from ``clk_d``,
sample them mid-way. On each demultiplexer q0 carries the earliest of its four
samples.

Ports
-----

.. table:: Lane top

   ==============================================================  =========  ====================================================================================
   Port                                                            Direction  Description
   ==============================================================  =========  ====================================================================================
   ``inp``, ``inn``                                                in         illuminated and shielded detector strips (pads)
   ``ip``, ``in``, ``qp``, ``qn``                                  in         8 GHz quadrature clocks, Q 90 degrees after I
   ``iref``                                                        in         20 uA from the bench into a 2-fin diode, which sets no current
   ``cal_en``                                                      in         high during slicer offset calibration
   ``rstb``                                                        in         divider reset, active low
   ``seld[31:0]``, ``sele[31:0]``                                  in         cell selects of the data and edge interpolators, cell k on ``sel[2k+1:2k]`` (I 00, Q
                                                                              01, Ib 11, Qb 10)
   ``trd0_[5:0]``, ``trd1_[5:0]``, ``tre0_[5:0]``, ``tre1_[5:0]``  in         slicer trims, bit 5 the sign (1 negative), bits 4 to 0 the magnitude
   ``d0q[3:0]``, ``d1q[3:0]``, ``e0q[3:0]``, ``e1q[3:0]``          out        demultiplexed data and edge samples, changing on the fall of ck2
   ``ck2``, ``ck2b``                                               out        2 GHz clock of the logic, which captures on the rise of ck2
   ``vdd``, ``vss``                                                supply     0.7 V, 5% either way
   ==============================================================  =========  ====================================================================================

Logic
-----

The logic (``rtl/``, top ``lane_logic``, sources in compile order in
``rtl/files.f``) runs on ck2 and on a 500 MHz word clock that it divides from
ck2 in a flop of its own. It assembles four ck2 cycles of the demultiplexer
outputs into a 32-bit data word and a 32-bit edge word, votes early or late on
every transition, closes a second-order loop through both interpolators, and
trains the lane from reset. Every register is one of the kit's falling-edge
flops, clocked from an inverter cell at the root of ck2 and of the word clock,
so that the logic captures on the rise of each clock. The resets are
synchronous. Gates hold every output at its reset value while ``rst_n`` is low
and until the word-clock logic has been reset, with ck2 running or stopped.
The selects are held at data code 0 and edge code 16, both valid, so the
interpolators run and ck2 starts while the logic is still in reset.

In a ck2 cycle, data bit 2j of the word is ``d0q[j]`` and bit 2j+1 is
``d1q[j]``. Edge bit i lies between data bits i and i+1 (``e0q[j]`` is edge
bit 2j, ``e1q[j]`` edge bit 2j+1), and edge bit 31 lies between data bit 31
and bit 0 of the next word. On a transition, an edge sample equal to the
earlier bit votes up (the clock is early, and a larger code moves it later),
and one equal to the later bit votes down. The word, and the vote counts of
its first three ck2 groups, cross into the word clock from registers that load
on the fall of ck2 and hold for four ck2 cycles.

.. table:: Ports of ``lane_logic``

   ==================================================  =========  ========  ================================================================================
   Port                                                Direction  Width     Description
   ==================================================  =========  ========  ================================================================================
   ``ck2``                                             in         1         2 GHz clock from the divider
   ``rst_n``                                           in         1         reset, low for at least four ck2 cycles with ck2 running (see Reset)
   ``d0q``, ``d1q``, ``e0q``, ``e1q``                  in         4 each    demultiplexer outputs, captured on the rise of ck2
   ``reg_write``, ``reg_address``, ``reg_write_data``  in         1, 5, 16  register bus, taken on the rise of ``word_clk``
   ``reg_read_data``                                   out        16        data of ``reg_address``, one ``word_clk`` later
   ``seld``, ``sele``                                  out        32 each   interpolator cell selects (edge code = data code + 16)
   ``trim_d0``, ``trim_d1``, ``trim_e0``, ``trim_e1``  out        6 each    slicer trims, bit 5 the sign (1 negative), bits 4 to 0 the magnitude
   ``cal_en``                                          out        1         high while the offset search runs
   ``word_clk``                                        out        1         ck2 divided by 4
   ``word``                                            out        32        received data word, bit 0 the earliest
   ``locked``, ``failed``                              out        1 each    sequencer in its locked or failed state
   ==================================================  =========  ========  ================================================================================

Reset
~~~~~

Two ck2 flops synchronise ``rst_n``, and their output resets the ck2 logic and
the word-clock divider. The word clock stands still while the divider is in
reset, so the word-clock logic can only be reset after the divider starts. A
chain of eight ck2 flops holds the word reset for eight ck2 cycles past the
divider's release, and two word-clock flops synchronise it, which gives the
word-clock logic two word-clock rises in reset. The table counts ck2 rises
from the first one that sees ``rst_n`` high.

.. table:: Release of the reset

   ================================================  ============
   Event                                             ck2 rise
   ================================================  ============
   ck2 reset ends                                    2
   divider's first count                             3
   first word-clock rise                             4
   word reset's hold ends                            10
   word-clock logic reset                            12 and 16
   outputs follow the logic                          16
   word-clock logic's first count                    20
   ================================================  ============

Sequencer
~~~~~~~~~

Training starts by itself after reset, because ``run`` resets to 1.

=====  ===========  ========================================================================================  ====================  ======
State  Name         Leaves when                                                                               Time-out register     Reason
=====  ===========  ========================================================================================  ====================  ======
0      idle         ``run`` is set                                                                            none
1      calibrate    the search is done (reason 2 if a range flag is set)                                      TIMEOUT_CALIBRATION   1
2      offset wait  OFFSET_WAIT words after ``cal_en`` fell                                                   TIMEOUT_OFFSET_WAIT   3
3      sweep        a lock point is found, or all codes are visited (reason 5 if none)                        TIMEOUT_SWEEP         4
4      walk         the lock point's code is reached                                                          TIMEOUT_WALK          6
5      acquire      CDR_SETTLE words have passed, the loop tracks and the integrator is off its limit         TIMEOUT_ACQUIRE       7
6      PRBS check   the checker locked, then PRBS_CHECK_LENGTH words with at most PRBS_ERROR_LIMIT errors     TIMEOUT_PRBS          8
                    (reason 9 otherwise)
7      locked       ``run`` cleared or ``manual`` set                                                         none, tracking
8      failed       ``run`` cleared or ``manual`` set                                                         none
9      manual       ``manual`` cleared                                                                        none
10     retry        one word, with the sweep disabled so that it starts again                                 none
=====  ===========  ========================================================================================  ====================  ======

Reasons 5, 7, 8 and 9 end an acquisition, not the training. While fewer than
RETRY_LIMIT retries have been made, the sequencer passes through state 10 and
trains again from the sweep, without calibrating again, and TRAINING counts
the retry. Only the last failure sets ``failed`` and its reason. A retry after
a failed check costs about 1,600 words (3.2 us). Without one, the lane locks
about 2,290 words (4.6 us) after reset.

The offset search runs on all four slicers at once, by successive
approximation on the offset-binary code u = trim + 32 from bit 5 down. Each
step applies the trial trims, discards 8 words, counts the slicer's 16 samples
a word over CALIBRATION_DWELL words with ``cal_en`` high, and decides in one
more word. A strict majority of ones keeps the bit, because the threshold is
then still below the input. A search that ends at u = 0, 1 or 63 sets that
slicer's range flag and fails calibration with reason 2. The residual offset
lies between zero and one trim step below zero.

The sweep steps the data code by one every SWEEP_DWELL words over up to 96
codes and sums the net vote at each code, credited to the code set 6 words
earlier to cover the pipeline. A code c with an up sum at c - 1 and a down or
zero sum at c is a candidate, scored by the sum of the four codes before it
less the sum of the four from it. The first candidate scoring at least
SWEEP_SCORE is the lock point and ends the scan, and the logic walks back to
it one code a word and hands over to the loop. The lock point drifts during
the scan, so the scan stops early rather than search for a better one.
At one word a code the sweep covers 56 codes of phase against the data (one
UI is 32) when the data drifts 0.42 code a word the same way, the most that
100 ppm and the specified jitter give together, and 136 codes when it drifts
the other way. A lock point is found within 32 codes of phase plus the eight
codes that its score needs.

For the first 64 words of the acquire state the integrator is held, so that
the loop pulls in on its proportional path and the integrator does not wind
up while the phase error is large. The loop tracks when the net vote over
each of four windows of 32 words in a
row lies within TRACK_LIMIT. A loop that pulls in or slips votes one way for
most of a window, while the tracking lag under 0.4 UIpp at 4 MHz reaches
about 10 a word (332 over a window on the model with the logic bench's
parameters of case ``lock_jitter``). The integrator cannot
serve, because it swings by about 0.32 code a word under that jitter.

Clock recovery loop
~~~~~~~~~~~~~~~~~~~

With s the sign of a word's net vote and F' the integrator of the word before,
the loop updates once a word:

=======================================  ======================================
Quantity                                 Update
=======================================  ======================================
integrator F (1/65536 code a word)       F + s ki, saturated at +-65535
step (1/256 code)                        floor(F' / 256) + s kp, clamped to
                                         +-256
accumulator P (14 bits, 8 fractional)    (P + step) mod 2^14
data code, edge code                     P[13:8], (P[13:8] + 16) mod 64
=======================================  ======================================

The clamp moves the code by at most one step a word. The integral's share of a
vote reaches the phase one word after its proportional share, because the step
is formed from the registered integrator. The selects leave 1.5 words after
the last sample of a word. ``hold`` freezes P and F. Cell k of an interpolator
at code n takes phase ((n + 15 - k) / 16) mod 4, Gray coded. 100 ppm moves the
lock point 0.1 code a word, and 0.4 UIpp of jitter at 4 MHz has a peak slew of
about 0.32 code a word.

The PRBS7 checker (b[n] = b[n-6] xor b[n-7], bit 0 first) predicts each bit
from the seven before it until PRBS_LOCK_RUN error-free words, then runs its
own copy of the sequence so that one bit error counts once. It searches again
one word after a word with more than 8 errors. The generator feeds the checker
in self-test mode.

Registers
~~~~~~~~~

Writes are taken on the rise of ``word_clk`` with ``reg_write`` high. Reads
return the register of ``reg_address`` one word clock later. Unlisted
addresses read 0.

==========  ====================  =====  ======  ===============  ======================================================================================
Address     Name                  Bits   Reset   Access           Meaning
==========  ====================  =====  ======  ===============  ======================================================================================
0x00        CONTROL               5:0    0x0001  rw               run, hold, manual, PRBS self-test, skip calibration, inject one error (bit 5 reads 0)
0x01        STATUS                15:0   0       r                state (3:0), fail reason (7:4), range flags of d0, d1, e0, e1 (11:8), locked, failed,
                                                                  checker locked, sweep found a lock point (15:12)
0x02        DATA_CODE             5:0    0       r, w in manual   live data code
0x03        PHASE                 13:0   0x0080  r                loop accumulator, code in 13:8
0x04-0x07   TRIM_D0 to TRIM_E1    5:0    0       r, w in manual   live trims, sign and magnitude
0x08        KP                    8:0    64      rw               proportional gain, 1/256 code a vote
0x09        KI                    15:0   2304    rw               integral gain, 1/65536 code a word a vote
0x0a        FREQUENCY             15:0   0       r                integrator, signed, 1/16384 code a word
0x0b        PRBS_ERRORS           15:0   0       r, write clears  bit errors while the checker is locked, saturating
0x0c        EARLY_LATE            15:0   0       r, write clears  net votes, signed, saturating at +-32767
0x0d        SWEEP_RESULT          5:0    0       r                lock code of the last sweep
0x0e        TRAINING              3:0    0       r                retries of the present training
0x10        CALIBRATION_DWELL     15:0   64      rw               words counted for each bit of the search
0x11        OFFSET_WAIT           15:0   640     rw               words waited after ``cal_en`` falls
0x12        SWEEP_DWELL           15:0   1       rw               words at each code of the sweep
0x13        CDR_SETTLE            15:0   256     rw               words of the acquire state
0x14        PRBS_LOCK_RUN         15:0   16      rw               error-free words for the checker to lock
0x15        PRBS_CHECK_LENGTH     15:0   1024    rw               words of the PRBS check
0x16        PRBS_ERROR_LIMIT      15:0   0       rw               errors allowed in the PRBS check
0x17        RETRY_LIMIT           3:0    3       rw               retries of acquisition before the sequencer fails
0x18        TIMEOUT_CALIBRATION   15:0   1024    rw               time-out of state 1, in words
0x19        TIMEOUT_OFFSET_WAIT   15:0   1024    rw               time-out of state 2, in words
0x1a        TIMEOUT_SWEEP         15:0   1024    rw               time-out of state 3, in words
0x1b        TIMEOUT_WALK          15:0   64      rw               time-out of state 4, in words
0x1c        TIMEOUT_ACQUIRE       15:0   1024    rw               time-out of state 5, in words
0x1d        TIMEOUT_PRBS          15:0   4096    rw               time-out of state 6, in words
0x1e        TRACK_LIMIT           9:0    416     rw               largest net vote of a 32-word window of a tracking loop
0x1f        SWEEP_SCORE           7:0    64      rw               least score of a lock point
==========  ====================  =====  ======  ===============  ======================================================================================

A time-out must exceed the time its state needs with the other settings, for
example 6 (8 + CALIBRATION_DWELL) words for calibration. In manual mode the
data code and trims come from their registers (set ``manual`` first, then
write them), the loop is held, ``cal_en`` stays low, and the PRBS checker and
the early-late counter keep running on the received words. The lane bench uses
this mode to feed the transistor deck's outputs through the logic.

Integration rules
~~~~~~~~~~~~~~~~~

* The interpolator selects must be valid without ck2. With eight cells on I
  and eight on Ib the interpolator output cancels, ``clk_d`` stops and ck2
  never runs. Gates from ``rst_n`` hold them at a valid code. Release the
  divider's ``rstb`` first, and keep ``rst_n`` low for at least four ck2
  cycles after ck2 starts, because the logic's resets are synchronous.
* Step the code by at most one a word, so that one select bit flips at a
  time. The edge code is the data code plus 16.
* Find the slicer trims with ``cal_en`` high, then wait five time constants
  of the offset loop at its slowest corner after ``cal_en`` falls before
  using the slicers. At ss that time constant is 255 ns, and the logic's
  default of 640 words (1.28 us) covers 5.02 of them and leaves 0.62 mV at
  the slicers from a 70.5 mV start (``la_settle`` at ss, ``signoff sim`` on
  the tree of commit e6b9778, schematic). The time constants measured at
  commit a094965 give 17.1 and 31.6 at tt and ff.
* The trims carry the LA dummy pair's offset, 1.63 mV sigma at the slicers
  (``la_oc`` at tt), into normal operation.
* Capture the 16 demultiplexer outputs on the rise of ck2. Read at the
  logic's pins, at the end of their 30 um routes, they change after the
  fall of ck2 at its own pin within the input delays and transitions of
  the constraints below, and ``demux_r4`` gives them at each corner under
  Block figures. Each pin's load is taken as the kit's BUFx2 and ck2's as
  its INVx4.

Logic layout
------------

The logic goes through the kit's stock OpenROAD flow on the ASAP7 cells
(``flow/``, run by ``make flow`` and by the sign-off's bench ``flow``), which
synthesises on the slow library, repairs at the slow and fast corners, and
times the routed layout with its extracted parasitics one corner at a time
with a 5% derate. The SDC is in ps and fF.

.. table:: Constraints

   ============================================  ======================================================================================================
   Item                                          Constraint
   ============================================  ======================================================================================================
   ``ck2``                                       500 ps on its port, inverted by ``ck2_inverter`` for the registers on its rise
   word clock                                    generated, divide by 4, on the output of the kept buffer ``capture.word_buffer.buffer``, inverted
                                                 by ``word_inverter`` for the registers
   crossing from ck2 into the word clock         ``-setup -start 2`` and ``-hold -start 1`` on the 70 crossing registers alone, which load on the fall
                                                 of ck2
   demultiplexer outputs                         input delay from the fall of ck2, 59 ps max and 23 ps min, input transition 48 ps rising and
                                                 36 ps falling max, 15 and 13 ps min (``demux_r4`` at the pins at ss and ff, rounded out, schematic)
   register bus and outputs                      400 ps against the word clock, 2 fF a load
   ``rst_n``                                     input delay 0 against ck2 into its synchroniser, hold check and paths into the word clock false
   word reset's hold into the word clock         false path from the 8 ``word_hold`` registers, which feed the word reset's synchroniser
                                                 and the output gates, where the word reset, still low, masks them
   ============================================  ======================================================================================================

The word clock's tree had 1,100 sinks against 181 on ck2 and reached its
registers 475 ps after its source edge against 77 ps for ck2 (CI run at
commit 6cc89a4, extracted routed layout), so the crossing registers load on
the fall of ck2. With the demultiplexer figures above, the paths from the
16 inputs have +130.3 ps of setup slack and +174.7 ps of hold slack at the
slow corner (``flow/run.sh`` at commit 1510fcb in a folder of its own,
extracted routed layout). ``demux_r4`` fails its rows ``demux_pin_delay``
and ``demux_pin_transition`` when its figures at the pins leave the SDC's
bounds. The power grid is the
project's own (``flow/run.sh``), with VDD and VSS stripes of 0.216 um on M5 at
a 5.4 um pitch over M1 and M2 rails and nothing on M6 or above. The block's
supply pins are on M5, where an integrating grid reaches them, and signals are
routed on M2 to M5. The flow's run-time copy of the kit's technology LEF adds
three rules of the kit's KLayout deck that the router did not see (M4 and M5
line-end keep-outs of 48 nm and 25 nm, V1 spacing of 27 nm).

Lane model
----------

The lane model (``model/``, built as ``build/bin/lanemodel`` by ``make
model``) steps the lane one bit at a time on a grid of UI/64 and calls the
Verilated ``lane_logic`` once a ck2 cycle, through its ports and register bus
only. Its parameters come from the block decks of ``benches/blocks/``, which
``benches/blocks.sh`` runs at the same corner just before the model. Each deck
can be rerun in the ``blocks/`` folder of the bench's run folder with
``ngspice -b DECK`` while ``ROOT`` names the project root. A missing file,
column or key, or a garbled number, stops the model with exit status 1. Bit k
of the PRBS7 source has its edge at

   t_k = 1 ns + k UI (1 + ppm 1e-6) + (A_pp / 2) UI sin(2 pi f_j t_k + phi)

and holds the PRBS7 mean before the first edge. The TIA output superposes the
measured small step response s of detector, pads and TIA, with its absolute
delay:

   v_tia(t) = sum_k (b_k - b_(k-1)) s(t - t_k - d_k)

where d_k is d_r for a rising and d_f for a falling transition. The step decks
hold the four slicers with their clock low, and clocked slicers load the LA's
output more, so the model sets d_r and d_f itself. It pairs each of its
slicer-input zero crossings from 1.5 ns to the end of ``slicer_input.txt``
with the lane's nearest one of the same direction within a quarter UI, adds
the mean difference of each direction to d_r or d_f, and repeats this three
times. The lane's crossings come from the block stage's lane start deck at
code 0, and fewer than eight pairs of either direction, or a delay beyond a
quarter UI, stop the model.

Each LA stage j is a static limiter followed by its own normalised linear
response h_j, from the stage's measured ramp and small step:

   y_j = h_j * (A_j tanh(x_j / X_j)),   x_1 = v_tia,   x_(j+1) = y_j

The LA input also carries the offset that the offset loop leaves at the PRBS7
mean, read from the front-end step deck. The slicer input is
y_3 (1 + k_la (v_die(t) - vdd)), with k_la the LA level per mV of supply and
v_die(t) the die supply of ``supply.txt``, whose last word period repeats
after its 26 ns. Slicer s samples at

   t_s = m 125 ps + T_s(code) + k_ck (v_die(t_s) - vdd)

where T_s is its measured sampling instant at every code (clock buffer
crossing plus the slicer's aperture) and k_ck the clock path's delay per mV.
The edge slicers sample at T_s + d_e, with d_e the measured shift of a
slicer's flip point on a limited crossing. A slicer decides one when its input
exceeds its threshold at its trim code, from the measured trim table, and sees
zero differential while ``cal_en`` is high. The 16 samples of a ck2 cycle
reach the logic one ck2 cycle later, as in the lane. Random jitter is derived,
not assumed:

   rj = sqrt((i_n / S)^2 + rj_ck^2)

with i_n the input-referred noise current from .noise at the slicer input, S
the mean slope of the model's TIA output at its zero crossings referred to the
input (uA/ps), and rj_ck the clock path's noise at its crossing over its
slope. The error-rate estimate is the mean over every data sample of
Q(m_early / rj) + Q(m_late / rj), with m_early and m_late the distances from
the sampling instant to the waveform's threshold crossings on either side, and
a wrong decision counts whole. It is an estimate on a noiseless waveform of
finite length, not a count of errors. A lane that never locks counts 0.5, and
an estimate below the smallest double prints as 0 with its logarithm beside
it.

The jitter run moves each slicer's clock-table instant by the changes of the
worst mismatch seed, the one with the largest spread of the four clocks'
changes at one code, because the loop tracks a common shift. It takes each
positive gap of ``model/margin_gaps.txt`` (model less deck, per slicer and
edge, written by ``make margin-gaps`` from the lane bench's run folders) off
that slicer's margins. The training run keeps the matched clock table, because
the transistor lane it trains is matched. The model has no offset-loop
dynamics, no noise in the waveform, no slicer metastability and no mismatch
except the clock path's.

.. table:: Parameter files, measured at each corner by the decks of ``benches/blocks/``

   ======================================================  ========================================================================================================
   File                                                    Contents and deck
   ======================================================  ========================================================================================================
   ``frontend_step.txt``                                   detector, pads, TIA, LA and four slicer loads, a step of 0.1 of the pattern swing from its mean with a
                                                           10 ps edge, TIA and LA stage outputs
   ``la_ramp.txt``                                         LA alone from the TIA's output common mode, ramped from -250 mV to +250 mV over 2 ns, each stage's
                                                           output
   ``la_step.txt``                                         the same with a 5 mV step, each stage's linear response
   ``supply.txt``                                          die supply with the aggressor on to 26 ns, the supply network alone driven by the lane's current from the
                                                           lane start deck, whose last word repeats after its 4.5 ns
   ``slicer_input.txt``                                    lane start deck: the whole lane on transistors at code 0 and trims 0 under the lane deck's pattern,
                                                           clocks, supply network and aggressor for 4.5 ns, its slicer input
   ``clock.txt``                                           both interpolators and buffers with their clock loads, stepped through all 64 codes, each slicer's
                                                           sampling instant after the I clock's time zero
   ``clock_mismatch.txt``, ``clock_mismatch_figures.txt``  model bench only: both interpolators and buffers with every transistor's threshold drawn from fixed
                                                           seeds (15 mV for one fin over the square root of nfin, four seeds, seed k from tool seeds 4k to 4k + 3),
                                                           at data codes 0 and 40, each code an 875 ps transient of its own against the matched deck, and the worst
                                                           seed's change of each slicer clock
   ``trim.txt``                                            slicer threshold at every trim code, bisected at 15 codes and interpolated between them
   ``figures.txt``                                         input-referred noise, transimpedance, LA level and clock delay per mV, clock-path jitter, the slicer's
                                                           aperture on the loaded buffer, and the edge slicers' shift d_e from a full rising and a full falling
                                                           crossing, each bisected in time to 0.3 ps
   ======================================================  ========================================================================================================

The aperture deck first bisects the slicer's threshold on its own loaded
clock, with the input held at each trial level through the test cycle, in
eight transients over two data steps either side of the trim deck's code-0
threshold. It then bisects the instant of a 5 mV data step that straddles
that threshold, from 3 ps before to 13 ps after the replayed clock's rise
and, if the instant stays at an end, over the 32 ps beyond it. A threshold
or an instant at the end of its search stops the block stage.

Bench ``model_tests`` runs the model's known-answer tests, worked by hand on a
linear synthetic front end (the crossing slope of an 8 uA/ps ramp, the clock
shift of a fixed supply offset, the slicer and demultiplexer slot of each
serial bit, and the eye width, margins and error rate of a known waveform),
and prints the rows ``model_tests_run`` and ``model_test_failures``. The
planted faults ``slope_doubled``, ``clock_supply_sign``,
``stream_word_order``, ``stream_edge_swap`` and ``eye_fold_step`` must each
fail ``model_test_failures``.

Results
-------

Specification's rows
~~~~~~~~~~~~~~~~~~~~

``make corner-table`` writes this table from the CI run at commit e90775f.
Its flow rows, marked configured, come from the routed logic with its
extracted parasitics. The project's own rows read the TIA's phase margin at
59.7, 70.0 and 52.2 degrees at tt, ss and ff against at least 45
(``tia_loop``), the offset loop's time constants in the logic's
wait at 17.1, 5.02 and 31.6 against at least 5 (``la_settle``, same run,
schematic), and the acquisition range at 300 ppm each way at every corner
against at least 200 (model). Every row of the specification is met. The
run ended SIGNOFF FAIL all the same, because its open list still named three
rows that it met (the flow's markers, the offset wait and the jitter
tolerance), and the sign-off fails a row of that list under which nothing
fails; the list no longer names them. The tables after this one are from the
runs that they name.

.. include:: corner_table.rst

Lane and jitter tolerance
~~~~~~~~~~~~~~~~~~~~~~~~~

The lane bench trains the lane on the model under the deck's own conditions
(0 ppm, no jitter, the aggressor on, no input noise) and applies the data
code, averaged over the last 64 words, and the trims to the transistor lane.
The deck runs PRBS7 at 16 Gb/s from the bench detector and quadrature 8 GHz
clocks with 15 ps edges through 100 Ohm, with the 16 mA aggressor at 500 MHz
on the supply network and 1 nF of decoupling, and the codes and trims as
static levels through 1 kOhm. It compares 264 bits at the demultiplexer
outputs after 4 ns, measures the eye at the slicer input over 256 bits, and
replays its outputs through the Verilated logic in manual mode. Margins run
from the data clock's crossing of vdd/2 plus the slicer's aperture, and the D0
and D1 rows fold each data slicer's eye on its own clock. The project's rows
bound each margin difference, model less deck, to 2 ps and each eye width
difference to 4 ps. Two more rows hold the die supply that the model replays
to the deck's over the compared window, within 1 mV at its largest difference
and in peak-to-peak. Bench ``lane20`` runs the same at 20 Gb/s at tt, on 10 GHz
clocks with the aggressor at the 625 MHz word clock. Its replay is cycle-based
and the flow times ck2 at 2 GHz only, so the logic's timing at a 2.5 GHz ck2
is not covered.

The model bench runs the model from reset at +100 and at -100 ppm with
0.4 UIpp of sinusoidal jitter at 4 MHz from 8 start phases each (0 to 315
degrees in steps of 45), and once with 100 ppm alone, each for 640 words after
lock (1.28 us, one turn of the code at 100 ppm). The error rate and the peak
phase error are the worst of the 16 jittered runs, and the lock time and the
retries the worst of all 17. The peak phase error is taken from the middle of
the open eye. The same bench scans the acquisition range without jitter, from
reset to lock at every offset from -300 to +300 ppm in steps of 50, and reads
the largest offset of each sign up to which every offset locks.
``make jitter-phases`` runs the same at 48 start phases of each sign at tt
and ss and writes every phase to ``doc/jitter_phases.txt``. At commit
e90775f (model on the schematic's parameters of each corner) all 96 runs of
each corner locked without a retry in 4.82 to 5.24 us, the worst error rates
read 1.3e-145 at tt and 3.6e-36 at ss, and every offset of the scan locked
at both corners. With the sweep over 71 codes, two phases at ss (+100 ppm,
22.5 and 30 degrees) locked only on a retry (design failures, 'Acquisition
lost at some jitter phases and past 150 ppm').

.. table:: Lane bench, bench ``lane20`` and model bench (CI run at commit e90775f)

   ==================================================  =========  ===================  ===================  ===================  ===========
   Bench and figure                                    Source     tt                   ss                   ff                   tt, 20 Gb/s
   ==================================================  =========  ===================  ===================  ===================  ===========
   data code; trims d0, d1, e0, e1                     model      10; 0 0 0 0          9; -1 -1 -1 -1       12; 0 0 0 0          11; 0 0 0 0
   edge delays d_r, d_f (ps)                           model      2.36, 2.60           1.00, 3.79           2.55, 2.60           2.29, 2.59
   errors in bits compared                             schematic  0 in 264             0 in 264             0 in 264             0 in 264
   eye height at the slicer input (mV)                 schematic  327.4                271.9                347.5                310.5
   the same (mV)                                       model      328.3                279.1                344.0                323.9
   eye agreement (%)                                   both       0.28                 2.65                 1.01                 4.32
   eye width (UI)                                      schematic  0.946                0.855                0.953                0.928
   the same (UI)                                       model      0.956                0.857                0.976                0.937
   margin to early, late edge (ps)                     schematic  28.9, 30.3           27.4, 26.0           29.5, 30.1           22.9, 23.5
   the same (ps)                                       model      28.8, 30.9           26.4, 27.2           29.6, 31.4           22.4, 24.5
   D0 early, late margin (ps)                          schematic  29.00, 30.24         26.89, 26.33         29.85, 29.96
   the same (ps)                                       model      28.88, 30.81         26.41, 27.12         29.68, 31.31
   D0 difference, early, late, width (ps)              both       -0.12, +0.56, +0.44  -0.48, +0.79, +0.30  -0.17, +1.35, +1.18
   D1 early, late margin (ps)                          schematic  29.64, 29.55         27.67, 25.56         30.36, 29.42
   the same (ps)                                       model      30.39, 29.27         28.25, 25.22         31.08, 29.94
   D1 difference, early, late, width (ps)              both       +0.75, -0.28, +0.47  +0.57, -0.34, +0.24  +0.72, +0.53, +1.25
   die supply peak to peak, window (mV)                schematic  12.09                9.62                 15.82
   the same, replayed (mV)                             model      12.27                9.61                 16.22
   replayed supply, largest difference (mV)            both       0.26                 0.13                 0.58                 0.20
   replay: checker locked, errors                      schematic  yes, 0               yes, 0               yes, 0               yes, 0
   net votes, deck and model                           both       -23, +58             +0, -58              -75, -84             -31, +6
   power without aggressor (mW)                        schematic  11.50                8.43                 16.99                11.60
   energy a bit (pJ)                                   schematic  0.719                0.527                1.062                0.580
   offset-loop drift at LA input (mV)                  schematic  -0.22                -0.17                -0.22                -0.16
   model step error, of peak (%)                       both       21.0                 8.5                  34.2                 21.0
   lock in training (us)                               model      4.80                 4.80                 4.80                 3.84
   ``model`` error rate, worst phase (at most 1e-12)   model      4.1e-178             4.5e-37              7.3e-266
   ``model`` closest sample to an eye edge (sigma)     model      28.1                 11.9                 34.5
   ``model`` random jitter, derived (ps rms)           model      0.857                1.413                0.661
   ``model`` supply ripple replayed (mV pp)            model      15.0                 13.2                 20.4
   ``model`` peak phase error, with jitter (ps)        model      6.60                 10.83                7.54
   ``model`` peak phase error, 100 ppm alone (ps)      model      5.46                 6.61                 4.82
   ``model`` wrong decisions, unlocked runs            model      0, 0                 0, 0                 0, 0
   ``model`` lock from reset, longest (us)             model      5.03                 5.11                 5.04
   ``model`` retries, most in one run                  model      0                    0                    0
   ``model`` acquisition range, each sign (ppm)        model      300, 300             300, 300             300, 300
   ==================================================  =========  ===================  ===================  ===================  ===========

The replayed checker counts no error over the 128 bits it checks after
locking. The net votes of the deck (8 words) and of the model (64 words) agree in
sign only at ff (pending ``net-vote-sign``). Every margin difference lies within 1.35 ps and every
replayed supply within 0.58 mV of the deck's. The jitter run takes the
positive gaps of ``model/margin_gaps.txt`` (from the lane bench at commit
d7af212) off each slicer's margins. This run's differences exceed the file's
by up to 0.70 ps (D0 late at ss), about 0.5 sigma of the margin at ss (pending
``margin-gaps-refresh``). The peak phase error exceeds the 5 ps that the
sampling budget gives dither and tracking lag at every corner, partly because
the loop balances the edge slicers where they vote (pending ``review-r6``).

.. image:: plots/eye_tt.png

.. image:: plots/training_tt.png

.. image:: plots/bathtub_tt.png

.. image:: plots/bathtub_ss.png

``make plots`` drew these from the tt and ss lane runs of the CI run at commit
e90775f: the tt deck's eye at the slicer input (schematic), the model's data
code from reset, and the model's error rate against the sampling phase at tt
and ss. The training trace shows the sweep ending about 20 codes on, once its
first lock point is seen, the walk back to that point and the loop's
pull-in. The bathtubs'
opening below 1e-12 reads 0.76 and 0.54 UI (model).

Model parameters, offset and front end
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The clock path jitter is read after the clock buffer's second inverter,
because its later stages sit off their trip points, so it probably overstates
the jitter. The block stage's noise deck runs at 20 points a decade and reads
above the noise bench. The bench ``sampling``, which checks the clock table
against a swept data step, has no row, is not run by CI and was last run on
the slicer of 123 devices (design review, R5).

The offset bench gives every transistor of the four slicers and of the LA's
output stage, neutralising pair and dummy pair a threshold shift of 15 mV
sigma over the square root of its fin count (seeds 1 to 4, 16 slicers a
corner), trims them with the logic's own search, and measures each slicer's
offset from true zero at the LA input with ``cal_en`` low, as the mean of the
flips after a one and after a zero, one slicer clocked at a time (pending
``offset-neighbour``). The offsets sit about 2 mV below zero because the
search keeps a bit only on a majority of ones. The worst seed's offsets, given
to the model, calibrate and lock at every corner, and scaled until the largest
reads 60 mV they end the search with fail reason ``calibration_range``.

The noise bench runs .noise from 120 kHz to 12 GHz at 100 points a decade,
referred to a current source at the illuminated pad, integrates each generator
by the trapezoid rule, and fails if ngspice's own total differs by more than
2%, if a 500 Ohm resistor misses 4kT/R by more than 1%, or if KLU reaches its
decks. ``tia_loop`` measures each TIA loop's return ratio by Tian's double
injection, with the LA loading the TIA through the lane top's route, and
its row is the least margin of the shunt loop broken differentially, with a
second LA on the outputs, and in common mode. ``lanemeas loop`` judges every
0 dB crossing of each loop, with the phase at the crossing taken against the
loop's sign at low frequency and the margin wrapped into -180 to 180
degrees, and the least margin is the loop's. A margin cannot judge a loop
whose broken response has right-half-plane poles, which the active loop's
has at ff with 20 fF more on each output, so the bench also kicks the closed
TIA with 20 uA for 5 ps into its input and fails if the ringing grows. The
largest ratio of successive peaks reads 0.062, 0 and 0.081 at tt, ss and
ff, and the ringing settles to 1% in 116, 173 and 85 ps (``signoff sim``
at commit f235d70, schematic).

.. table:: Model parameters, slicer offset, front end, noise, TIA loops and interpolator (CI run at commit 6cc89a4)

   ==========================================================================  =========  ==================  ==================  ==================
   Bench and figure                                                            Source     tt                  ss                  ff
   ==========================================================================  =========  ==================  ==================  ==================
   ``model`` input noise to 12 GHz (uA rms)                                    schematic  2.26                2.71                2.31
   ``model`` transimpedance at 1 MHz (Ohm)                                     schematic  400                 515                 325
   ``model`` LA level per mV of supply (%/mV)                                  schematic  0.214               0.242               0.200
   ``model`` clock delay per mV of supply (ps/mV)                              schematic  -0.037              -0.060              -0.022
   ``model`` clock path jitter (ps rms)                                        schematic  0.68                1.17                0.42
   ``model`` slicer aperture, edge slicers' shift d_e (ps)                     schematic  1.47, +1.85         6.31, -1.77         1.17, +1.29
   ``model`` threshold at trim -31, 0, +31 (mV)                                schematic  -40.1, -0.4, +38.9  -40.6, +0.7, +41.8  -40.9, -0.3, +40.1
   ``model`` block stage and mismatch run CPU (s)                              schematic  350, 117            325, 118            555, 117
   ``model`` mismatch, worst seed                                              schematic  2                   2                   2
   ``model`` spread of the four clocks' changes (ps)                           schematic  1.81                3.77                1.23
   ``model`` spread over the seeds, mean, sigma (ps)                           schematic  1.41, 0.28          2.74, 0.75          0.96, 0.18
   ``model`` data-to-edge skew change (ps)                                     schematic  1.44                3.13                1.00
   ``model`` duty change, data and edge (ps)                                   schematic  1.81, 0.36          3.77, 0.91          1.23, 0.31
   ``model`` INL change over the codes (ps)                                    schematic  0.10                0.17                0.13
   ``offset`` worst before trim (mV)                                           schematic  13.24               13.81               13.04
   ``offset`` worst after trim (mV, at most 10)                                schematic  3.30                3.50                3.95
   ``offset`` mean and sigma after trim (mV)                                   schematic  -2.17, 0.93         -2.27, 0.87         -1.84, 1.17
   ``offset`` dummy pair at the slicers, worst (mV)                            schematic  2.22                1.96                2.30
   ``offset`` hysteresis after trim (mV)                                       schematic  0.58 to 0.83        1.14 to 1.33        0.39 to 0.53
   ``offset`` searches ending at the range end                                 schematic  0                   0                   0
   ``frontend`` eye quiet, aggressor (mV)                                      schematic                      297.2, 292.0
   ``frontend`` fall (%), width (UI)                                           schematic                      1.74, 0.858
   ``noise`` at the slicer input (uA rms)                                      schematic                      2.651
   ``noise`` ngspice's total against it (%)                                    schematic                      -0.46
   ``noise`` with the TIA output (uA rms)                                      schematic                      2.366
   ``tia_loop`` shunt margin: differential, LA doubled, common mode (degrees)  schematic  61.2, 60.3, 82.0    70.9, 70.5, 83.1    54.0, 52.8, 79.0
   ``tia_loop`` shunt crossing (GHz), gain at 10 MHz, 1 GHz (dB)               schematic  11.5, 10.4, 15.5    6.3, 11.2, 13.8     17.6, 10.1, 14.6
   ``tia_loop`` active feedback at 1 GHz, peak (dB), margin (degrees)          schematic  -26.2, +6.5, 88     -23.6, -0.2, none   -29.4, +9.3, 79
   ``tia_loop`` zero path at 10 MHz, 1 GHz (dB)                                schematic  -11.9, -18.5        -13.8, -21.3        -11.3, -16.2
   ``pi`` codes, monotonic, INL (degrees)                                      schematic  64, yes, 2.73       64, yes, 3.22       64, yes, 3.79
   ==========================================================================  =========  ==================  ==================  ==================

Routed logic
~~~~~~~~~~~~

.. table:: Routed logic (``signoff sim signoff/lane.toml flow --corner tt`` at commit 0e59f88, 2026-12-23, 3 threads)

   ==============================================  ================  ==========================================
   Figure                                          Source            Value
   ==============================================  ================  ==========================================
   cells after synthesis                           netlist           10,207, 1,379 um2
   registers                                       netlist           1,309, all DFFLQx4
   die                                             layout            59.4 um square, 54% utilisation
   routing violations after routing                layout            0
   KLayout markers from M2 up                      layout            0
   setup slack, slow and fast corner               extracted layout  +0.019 ns, +0.135 ns
   hold slack, slow and fast corner                extracted layout  +0.074 ns, +0.028 ns
   unconstrained endpoints                         extracted layout  0
   worst static drop, VDD and VSS (flow's report)  layout            3.1 mV, 3.1 mV
   ==============================================  ================  ==========================================

Of the kit's flops the flow gives synthesis only DFFLQNx1, DFFLQNx2 and
DFFLQx4, and it stops if the routed netlist holds another. Cut out of the
kit's GDS alone, under the run-time decks of the run above (``make
flop-markers``), DFFASRHQNx1 carries two V1.S.4 markers, each rising-edge
flop one, and the four falling-edge flops none.
The tree step of the flow clones each root inverter next to its registers,
which left 1,236 INVx4 cells (108 um2) in that run. The logic with
asynchronous resets on DFFASRHQNx1 had 9,524 cells and 1,326 um2 after
synthesis and 2 markers (design failures, "Design-rule markers of the
routed logic").

.. image:: plots/lane_logic_layout.png
   :width: 60%

Block figures
-------------

Apart from ``demux_r4``, which carries the rows on the timing at the
logic's pins, the blocks' own benches carry no row and CI does not run
them. Their run at commit 93144b7 has the circuits of the CI run at commit 6cc89a4. The clock
buffer's benches (``clk_delay``, ``clk_skew`` and ``pi_r7``) ran again at
commit d7af212, after its drivers were doubled for the routed clock, and
``demux_r4`` at commit 1510fcb, with the routes and the logic's input cells
at its outputs and 6-fin output stages.

.. table:: Block benches (``signoff sim`` at commit 93144b7, the clock buffer's at commit d7af212, ``demux_r4`` at commit 1510fcb)

   ==============================================================================  =========  ================  ================  ================
   Bench and figure                                                                Source     tt                ss                ff
   ==============================================================================  =========  ================  ================  ================
   ``detector_ac`` loss of the difference at 8 GHz (dB)                            schematic  4.00              4.00              4.00
   ``tia_ac`` transimpedance (dBOhm), power (mW)                                   schematic  52.3, 7.83        54.7, 5.55        50.4, 12.11
   ``tia_ac`` bandwidth of detector and TIA (GHz)                                  schematic  14.17             10.33             13.73
   ``tia_ac`` detector and TIA at 8 GHz against low frequency, peaking (dB)        schematic  +0.29, 1.07       -0.79, 1.05       -0.66, 0.66
   ``tia_step`` ringing of a 15 ps step over its plateau (%)                       schematic  38.8              22.9              42.7
   ``tia_step`` TIA alone from the pad, peak (dB at GHz)                           schematic  5.1 at 14.2       3.5 at 6.7        6.0 at 22.4
   ``tia_noise`` input noise, output at the TIA and at the slicer input (uA rms)   schematic  1.88, 2.26        2.38, 2.67        1.68, 2.32
   ``la_ac`` gain (dB), bandwidth with four slicers (GHz)                          schematic  20.33, 17.76      16.68, 16.58      22.10, 19.59
   ``la_ac`` offset-loop high-pass corner (MHz)                                    schematic  3.64              1.07              8.08
   ``la_cal`` slicer-input residual with ``cal_en`` high (mV), LA swing (mVpp)     schematic  0.011, 367        0.041, 329        0.005, 391
   ``la_cal_prbs`` slicer-input peak, at the sampling instants (mV)                schematic  0.051, 0.049      0.085, 0.080      0.060, 0.030
   ``la_settle`` offset-loop time constant after ``cal_en`` falls (ns)             schematic  stops             255               stops
   ``la_oc`` offset-loop range at the LA input, dummy-pair sigma (mV)              schematic  64.8, 1.63        62.2, 1.51        67.6, 1.70
   ``biasop`` bias power (mW)                                                      schematic  0.73              0.61              0.94
   ``biasop`` constant-gm and constant-swing lines (uA a fin)                      schematic  9.87, 10.13       9.52, 7.86        11.05, 13.44
   ``clk_delay`` bench clock to ``clk`` at code 0 (ps)                             schematic  52.1              66.8              41.6
   ``clk_delay`` delay against supply, clk and clkb (ps/mV)                        schematic  -0.024, -0.026    -0.040, -0.042    -0.013, -0.014
   ``clk_skew`` data to edge skew (ps)                                             schematic  0.15              0.15              0.57
   ``clk_skew`` duty error, data and edge (ps)                                     schematic  -0.96, -0.98      -1.94, -2.06      -0.39, -0.55
   ``clk_skew`` skew, data duty and half the edge duty (ps)                        schematic  1.60              3.12              1.23
   ``pi_r7`` ``clk_d`` period over steps 15/16, 31/32, 63/0 (ps)                   schematic  124.91 to 126.43  124.92 to 125.99  124.91 to 126.33
   ``pi_r7`` ck2 period over the same steps (ps)                                   schematic  499.97 to 501.46  499.96 to 501.06  499.97 to 501.51
   ``demux_r3`` walking one, errors of 32; least retiming or alignment slack (ps)  schematic  not kept; 13.2    0; 18.4           0; 10.0
   ``demux_r4`` worst split-flop slack (ps)                                        schematic  20.6              29.3              14.3
   ``demux_r4`` ck2 fall to q at the logic's pins (ps)                             schematic  35.7 to 40.3      54.2 to 58.2      24.4 to 28.8
   ``demux_r4`` q rise and fall at the logic's pins, 10% to 90% (ps)               schematic  27.0, 22.1        46.9, 35.3        16.0, 14.0
   ``div_tran`` ck2 rise after ck4 fall (ps), divider power (mW)                   schematic  29.9, 0.025       42.9, 0.022       21.7, 0.030
   ``slicer_tran`` clock to q at 2 mV, 150 mV (ps)                                 schematic  33.4, 25.7        46.4, 34.6        26.0, 19.9
   ``slicer_tran`` power at 8 GHz (uW)                                             schematic  41.8              33.9              53.6
   ``slicer_tran`` kickback, differential and common mode (mV)                     schematic  0.55, 24.1        0.52, 15.7        0.62, 35.1
   ==============================================================================  =========  ================  ================  ================

The bench detector is three first-order terms (drift 100 uA at 25 GHz,
substrate diffusion 60 uA at 0.3 GHz with 85% on the shielded strip, well
diffusion 22 uA at 1.5 GHz with 50% on the shielded strip) times a double pole
at 15.33 GHz, fitted for 4.0 dB of loss in the difference at 8 GHz, after
"Design of CMOS Receivers for Optical Communications", section 4.2.1. Its
pulse agrees with the inverse FFT of its .ac response within 0.05% of the peak
(``make detector-check`` at tt). ``tia_step`` drives a 20 uA step with a 15 ps
edge into the illuminated pad. ``la_settle`` starts from a 70.5 mV offset and
stops at tt and ff (pending ``la-settle-fast-corners``). The least slack of
``demux_r3`` is the hold of the D0 retiming flop or of the D0 and E0 alignment
latch, and its walking-one count at tt was not kept (design failures,
"Walking-one count of demux_r3 at tt lost").

.. image:: plots/detector_loss.png

Crossed corners and wire loads
------------------------------

``make crossed`` runs the short benches, the lane's operating point, the
frontend and noise benches and the whole lane bench on the schematic at
ss_cold (ss at -20 C), ff_hot (ff at 0.665 V and 105 C), ss_rc_low (ss,
passives at 0.8) and ff_rc_high (ff, passives at 1.2). In its runs at commit
d7af212 (2026-12-23) 78 of 80 passed. The lane carried 264 bits with no
error at every crossing.

.. table:: Lane bench at the crossed corners (``make crossed`` at commit d7af212, schematic)

   ==========  ===========  ===============  ==============  =============================================
   Corner      Errors/bits  Eye height (mV)  Eye width (UI)  D0 and D1 margins, early and late (ps)
   ==========  ===========  ===============  ==============  =============================================
   ss_cold     0/264        305.4            0.925           26.6, 31.8; 27.3, 31.0
   ff_hot      0/264        219.6            0.903           25.6, 31.2; 26.5, 30.3
   ss_rc_low   0/264        107.7            0.824           27.3, 24.6; 28.1, 23.9
   ff_rc_high  0/264        399.6            0.965           30.2, 30.0; 30.8, 29.4
   ==========  ===========  ===============  ==============  =============================================

At ss_rc_low the input noise is 3.45 uA rms against the specification's
3 uA, because the LA's gain there is 10.3 dB, and ``tia_noise`` and
``noise`` fail there (pending ``crossed-rc-low``). ``la_settle`` ran at the
four crossings in a copy of the crossed configuration at commit a094965,
with 11.4, 6.45, 6.33 and 22.3 time constants in the logic's wait at
ss_cold, ff_hot, ss_rc_low and ff_rc_high. demux_r3, la_oc, pi_r7, slicer_trim and the model and sampling
benches were not run there.

``make wireloads`` reruns every bench with a row at tt, ss and ff with the
wire loads of ``circuits/`` doubled to 0.3 fF and every route doubled, and
tables the figures beside the 1x run in "Margins with doubled wire loads".
That report is made at commit e90775f, with the routes: the 1x column from
the CI run's values file and the 2x column from the benches lane, model, pi,
la_settle, tia_loop, frontend, noise and offset (``tools/wireloads.py run``,
schematic and model). Every figure that the 2x runs measured meets its row,
for example no bit error at tt and ff, eye heights of 309.3 and 334.2 mV,
error rates of 2.0e-164 and 3.3e-292 under jitter, the TIA's least phase
margin at 59.0, 69.4 and 51.6 degrees and the offset wait at 17.1, 5.03 and
31.6 time constants at tt, ss and ff. The lane and model benches stopped at
ss in the block stage, because on the doubled route's slower clock edge the
slicer has not resolved the aperture deck's 5 mV step by the read (design
failures, 'Small-step aperture unresolved on the doubled clock route'), so
the 2x column has no lane, model or jitter figure at ss (pending
``wireloads-ss-lane``), and ``lane20`` and ``pair`` were not run at 2x
(pending ``wireloads-report-routes``).

Second lane
-----------

Two lanes sit side by side on one die, as in a two-channel module. The pair
bench (``benches/pair.sh``) places ``circuits/lane.sp`` twice, A and B, each
with its own detector, pads, bias reference, codes and logic loads, and each
taking the bench's I and Q clock sources through its own 100 Ohm, so neither
lane's interpolators load the other's clock edge. Both lanes and the 16 mA
word-clock aggressor draw from the one die supply node behind 0.5 nH and
0.2 Ohm with 1 nF on the die. Lane A is the victim and receives the lane
bench's PRBS7. Lane B receives the same sequence started a number of bits
later and a fraction of a UI later in time.

Coupling paths
~~~~~~~~~~~~~~

.. table:: Coupling between the lanes

   ==================  ===========================================  =====================================================
   Path                Value                                         In the model
   ==================  ===========================================  =====================================================
   shared supply       12.6 mA a lane at ss                         die supply replayed from both lanes' currents
   pads                1.5 fF from B's illuminated pad to A's       coupled current through the measured pad response
                       shielded pad, times ``cap_scale``
   substrate           not modelled                                 none
   ==================  ===========================================  =====================================================

The pads are 50 um squares on the top metal. The two pads of a lane are at
100 um, and the lanes at the module's 250 um channel pitch, so A's shielded
pad and B's illuminated pad face each other across a 100 um gap. Taken as
coplanar strips of width w = 50 um and gap s = 100 um, with k = s / (s + 2w)
= 0.5 and K(k') / K(k) = 1.279, in an effective permittivity of 2.45 (oxide
below, air above), the pads couple by 1.39 fF over their 50 um length. The
grounded substrate under the pads takes field from the gap, so this is an
upper estimate, and the bench uses 1.5 fF scaled by ``cap_scale``. Coupling
through the substrate is not modelled. Each lane drew 12.6 mA on average
over the compared window at ss (pair deck of the CI run at commit f1fdc5c,
schematic).

The pair's block stage measures three responses on the front end with its
detector, pads, TIA, LA and slicer loads: the pad voltages for the pattern
step of the one-lane block stage, and the TIA output and slicer input for a
10 uA step pushed into the shielded pad and into the illuminated pad, with
the pattern at its mean and the coupling capacitance on the pad. The model
turns the neighbour's pad voltage into a current through the coupling
capacitance and adds its response at the TIA output ahead of the LA stages,
so that the LA limits the coupled signal together with the lane's own. The
supply is replayed from the one-lane block stage's lane current, drawn
twice: B takes the same clocks, and its data current differs from A's by
about 0.1 mA (an estimate of the design review, R35, not simulated).

Floorplan
~~~~~~~~~

The two lanes are placed as two rows at the 250 um channel pitch, each row as
in the one-lane floorplan, with the pads at the left end and the two logic
blocks at the right. The die supply and ground come in from the pads between
the rows and feed both rows and the word-clock logic from one node, which is
the network of the bench. The I and Q clock pair runs down the column of
interpolators between the rows, and each lane taps it through its own series
resistance.

Alignment and training
~~~~~~~~~~~~~~~~~~~~~~

Because B's sequence is A's shifted, the joint pattern repeats every 127 bits.
The model holds A at its codes and sweeps B's offset over the 127 bits at 8
phases within the UI, and the transistor decks run the alignment with the
lowest eye height of A. Each lane is then trained on the model under the
pair's supply and coupling, and the decks apply the codes found.

Three transistor decks run side by side, each ngspice on one thread: the pair,
lane A alone at the same codes, and the pair with B held in reset until
4.5 ns, inside A's compared window. The crosstalk is the change from A alone
to A beside B. The eye height is the lower of the two data slicers' heights,
each folded on its own clock crossings plus the aperture over the 256-bit
window, and the margins are those of the same folds.

Crosstalk figures
~~~~~~~~~~~~~~~~~

.. table:: Pair bench (bench ``pair``, ``make pair`` at commit 65b0587, signoff run of ``benches/pair.toml``: SIGNOFF PASS, 14 of 14 rows; schematic and model)

   ===================================================  ============  ============  ============
   Figure                                               tt            ss            ff
   ===================================================  ============  ============  ============
   worst alignment (offset, phase in eighths of a UI)   85, 2         24, 1         54, 4
   spread of A's model eye height over the sweep (mV)   0.21          0.40          0.16
   codes of A and B                                     10, 19        9, 12         12, 28
   errors/bits A, B in the pair deck                    0/264, 0/264  0/264, 0/264  0/264, 0/264
   errors/bits A, B in the reset-step deck              0/288, 0/264  0/288, 0/264  0/288, 0/264
   A's eye height alone, beside B (mV)                  317.1, 314.5  271.0, 268.4  318.9, 315.8
   fall of A's eye height (%, limit 25)                 0.82          0.98          0.96
   change of height, deck and model (mV)                -2.59, -2.36  -2.64, -2.04  -3.07, -2.66
   height agreement (limit 1)                           0.23          0.61          0.42
   margin change, model less deck (ps, limit 0.5)       -0.09 to      -0.22 to      -0.06 to
                                                        0.15          0.33          0.13
   die supply mean alone, beside B (V)                  0.6950,       0.6600,       0.7299,
                                                        0.6918        0.6570        0.7263
   replayed supply against the pair deck, largest (mV)  0.46          0.33          0.65
   B's current step at its release (mA)                 -0.08         -0.08         -0.26
   ===================================================  ============  ============  ============

Almost all of the crosstalk comes through the supply. B's 12 to 13 mA lowers
the die supply by 3.0 to 3.6 mV, which narrows the LA's levels, while the pad
coupling moves A's model eye by at most 0.4 mV over all alignments. The model
follows the deck's change of eye height within 0.23 to 0.61 of its
allowance and each margin change within 0.33 ps.

The lane's reset holds only the divider, so releasing B changes its current
by less than 0.3 mA and rings nothing. The reset-step deck therefore shows
that A carries its bits while B's divider and demultiplexers start, but it
does not contain the 10 mA mode step of a lane powering up, which needs a
power-down state that the lane does not have (pending ``pair-power-step``).

.. figure:: plots/pair_eye_ss.png

   Lane A's slicer input folded on the UI over the compared window, alone and
   beside B (pair bench at ss, ``make pair`` at commit 65b0587, schematic).

Budgets
-------

The design is held to the budgets below. Their arguments, and the budgets of
each block and each noise contribution, are in the design review, section
Budgets.

.. table:: Budgets (the sampling rows a side of the eye at ss, UI 62.5 ps)

   ==============================================  ====================================  ====================================  =========  ================================================
   Item                                            Budget                                Latest figure                         Source     Run
   ==============================================  ====================================  ====================================  =========  ================================================
   lane power at tt, aggressor excluded            25.2 mW (the specification's          11.38 mW, 0.711 pJ/bit                schematic  lane bench, CI run at commit d88af07
                                                   1.8 pJ/bit, 28.8 mW)
   lane devices                                    1,500                                 1,679                                 schematic  ``make devices`` at commit 6cc89a4
   input noise of the TIA's own devices at ss      2.5 uA rms                            2.16 uA rms                           schematic  noise bench, CI run at commit 6cc89a4
   input noise at the slicer input at ss           2.58 uA rms (the specification's 3)   2.65 uA rms                           schematic  noise bench, CI run at commit 6cc89a4
   half the eye width                              15.6 ps (0.5 UI)                      eye width 0.853 UI                    schematic  lane bench, CI run at commit d88af07
   edge code against data code, mismatch           -2.0 ps                               -3.1 ps (worst seed's skew change)    schematic  model bench, CI run at commit d88af07
   bang-bang dither and tracking lag               -5.0 ps                               peak phase error 11.00 ps             model      model bench, CI run at commit d88af07
   clock delay under aggressor ripple              -1.0 ps                               -0.8 ps (13.4 mV pp at 0.060 ps/mV)   schematic  lane and model benches, CI run at commit 6cc89a4
   clock buffers' skew and duty error              -2.0 ps                               -3.1 ps                               schematic  ``clk_skew``, commit d7af212
   left a side of the eye (7.0 sigma for 1e-12)    5.6 ps, 8 sigma (rj 0.7 ps)           rj 1.403 ps                           model      model bench, CI run at commit d88af07
   ==============================================  ====================================  ====================================  =========  ================================================

The lane's device count is over its budget (pending ``review-r21``), and so
are the mismatch, dither and skew rows of the sampling budget (pending
``sampling-mismatch-budget`` and, for the last two, ``review-r6``). The sampling budget has not been summed again on the
figures above. The lane bench prints the device count as ``lane_devices``.

.. table:: CPU (CI run at commit 4c6fecd, 8-core machine, runs in parallel, one core each by sign-off's count, the flow on 8 threads; wall seconds from each run's first input to its last file)

   ======================================================================  ================  ===========
   Item                                                                    Wall seconds      ngspice CPU
                                                                                             seconds
   ======================================================================  ================  ===========
   ``lane`` at tt, ss, ff (block stage 1401, 1387, 1381 CPU s)             3655, 3568, 3717  9570
   ``lane20`` at tt (block stage 1271 CPU s)                               3110              2851
   ``model`` at tt, ss, ff (block stage read from the lane's, mismatch     1264, 1221, 888   925
   and jitter runs; the wall includes the wait for the lane's stage)
   ``flow`` on 8 threads (flow and KLayout decks, CPU s of all tools)      2899              8448
   ``offset`` at tt, ss, ff; ``pi`` at tt, ss, ff                          549, 541, 538;    1023 (offset)
                                                                           538, 406, 412
   ``frontend`` at ss, ``noise`` at ss, ``tia_loop`` at tt, ss, ff         966; 60; 16, 19,  813
                                                                           23
   ``la_settle`` at tt, ss, ff; ``demux_r4`` at tt, ss, ff                 160, 164, 151;    not printed
                                                                           753, 735, 724
   ``logic``, ``reset``, ``model_tests``                                   56, 1, 96         none
   ten faults, side by side (the flow, offset and pi again among them)     2375 in all
   set-up, build, tests, smoke cases, detector check                       517
   ``pair`` at tt, ss, ff (``make pair`` at commit 65b0587, outside CI,    4473 for the      24682
   side by side; tt on a block stage kept from a model run)                three
   ======================================================================  ================  ===========

CI took 116 minutes in all (pending ``ci-time``). Sign-off starts the runs in
the order of the rows, so ``lane20`` started 952 s and the flow 1023 s into
the rows, behind the specification's earlier rows, and ``lane20`` ended
last, at 4062 s. In the CI run at commit c155b78, whose rows took 7308 s, the
flow had started 681 s in: the block stage's front-end decks and lane start,
which run beside its clock decks, put up to three ngspice runs in each lane
bench at the start, and the offset, interpolator and frontend benches beside
them took 540 to 970 s against 290 to 620 s there. The side decks shorten a
bench run alone, not CI. The faults' critical path is the flow run again for
``input_delay_typo``.

The pair bench took 134, 134 and 143 CPU minutes at tt, ss and ff against the
80 of its plan, because its pair deck costs 2.6 times the alone deck rather
than twice. With 3,358 devices every Newton iteration evaluates twice the
devices, and every time point takes about 1.5 times the iterations (scratch
decks of 1.5 ns at ss: 5,488 iterations for 1,802 points with lane A alone,
8,190 for 1,802 with both lanes). It runs in ``make pair``, outside CI
(pending ``pair-cpu-budget``).

The lane deck of 1,679 devices cost 4.8 to 5.3 CPU s a bit in that run
(``cpu_s_per_bit``), against 2.45 to 2.59 in the quieter CI run at commit
d88af07: with every core busy, each run's CPU seconds grow. Every transient
and ac deck runs with ``.options klu``, except those that run .noise and the
offset bench's .nodeset decks, which ngspice 45 aborts under KLU.

Open items
----------

Every open item stands in ``signoff/pending`` with its figures. In the CI run
at commit 4c6fecd every row passed, the flow's KLayout markers among them
(none on falling-edge flops with synchronous resets, Routed logic). The block benches, crossed corners, wire-load copies and the pair bench
(``make pair``) are design checks that CI does not run.
