tulip-lock receive lane
=======================

tulip-lock receives 16 Gb/s NRZ photocurrent from a spatially modulated
detector and delivers four 8 Gb/s streams (two data, two edge) as 16 bits at
2 GHz, with the 2 GHz clock, for the logic that finishes the 1:4, recovers
the clock and trains the lane. It is a pre-layout design on the ASAP7 0.7 V
predictive FinFET models. Every figure below comes from ngspice on the
schematic, with estimated wire loads of 0.15 fF a net, and names the bench and
corner that made it. Nothing is drawn or extracted.

Corners are those of the specification: tt (0.70 V, 25 C, passives nominal),
ss (0.665 V, 105 C, passives +20%) and ff (0.735 V, -20 C, passives -20%).

Blocks
------

.. list-table::
   :header-rows: 1
   :widths: 12 48 40

   * - Block
     - Function
     - First-cut design
   * - bias
     - Mirrors the 20 uA reference into the tail bias of every CML block.
     - Four mirrored branches, each a 2-fin diode at 20 uA with 1 pF.
   * - tia
     - Differential shunt-feedback TIA. The forward path is a three-stage
       Cherry-Hooper with zero-nested active feedback (Gmf1 from the output
       to node 1). A second feedback path, Gmf2 through the pole Rz Cz and
       Gmz into node 2, puts a closed-loop zero into the response.
     - CMOS inverter stages, input 460 nmos_rvt and 1000 pmos_slvt fins a
       side (55 mS at ss), 600 Ohm feedback, Rz 3.3 kOhm and Cz 400 fF.
   * - la
     - Three CML gain stages with low-pass offset cancellation into a
       subtractor at stage 1. ``cal_en`` moves the output stage's tail to a
       degenerated dummy pair that shares the loads.
     - 40-fin pairs, loads 1.3 kOhm, 1.8 kOhm and 680 Ohm, low-pass 1 MOhm and
       1.15 pF, dummy pair 32 fins with 1 kOhm a leg.
   * - slicer
     - StrongARM with NAND SR latch and a signed 6-bit trim by current into
       the integrating nodes.
     - 12-fin input pair, 16-fin clocked tail, one trim cell a bit and sign.
   * - pi
     - Current-mode interpolator of 16 unit cells, each steered to I, Q, Ib
       or Qb by a 2-bit Gray select. Code n puts n mod 16 cells on the next
       phase, rotating, so one code step flips one select bit.
     - 10-fin tail a cell (95 uA), two-level switch tree, 8-fin slvt phase
       pairs, 200 Ohm loads. Inputs shaped to near triangles by 1 kOhm and
       150 fF.
   * - clkbuf
     - CML to CMOS converter and inverter chain, self-biased.
     - AC-coupled inverter gain stages, 8n/10p drivers.
   * - divider
     - Divides the data clock by 2 (ck4) and 4 (ck2). ``rstb`` sets the phase.
     - Transmission-gate master-slave toggles with NAND and NOR reset.
   * - demux
     - Retimes one slicer stream, aligns it onto ``clk_db`` and splits it
       1:4. Outputs change on the fall of ck2.
     - Transmission-gate latches, 1 fin.
   * - clkload
     - Gate-load copy of the divider and retimer clock pins, on the edge
       clock buffer, so both clock buffers drive the same load.
     - 20 fins on clk, 44 fins on clkb.

The lane top (``circuits/lane.sp``) connects one bias block, the TIA, the LA,
two interpolators with their clock buffers, four slicers, the divider, four
demultiplexers and the edge-side ``clkload``.

Retiming
--------

.. list-table::
   :header-rows: 1

   * - Stream
     - Decision
     - First retiming
     - Alignment
   * - D0
     - ``clk_d`` rise, t = 0
     - ``clk_d``, t = 125 ps
     - latch open on ``clk_db`` high, from t = 187.5 ps
   * - D1
     - ``clk_db``, t = 62.5 ps
     - ``clk_db``, t = 187.5 ps
     - latch held open (``ck_align`` on ``clk_db`` with the retiming)
   * - E0
     - ``clk_e``, t = 31.25 ps
     - ``clk_d``, t = 125 ps
     - as D0
   * - E1
     - ``clk_eb``, t = 93.75 ps
     - ``clk_db``, t = 187.5 ps
     - as D1

All four streams change on ``clk_db``, and ck4 and ck2, both from ``clk_d``,
sample them mid-way. On each demultiplexer q0 carries the earliest of its four
samples. In each ck2 word, serial bit 2j is D0 q[j] and bit 2j+1 is D1 q[j].
E0 q[j] is the edge between bits 2j and 2j+1, and E1 q[j] the edge between
bits 2j+1 and 2j+2 (for j = 3, bit 0 of the next word).

Ports
-----

.. list-table:: Lane top
   :header-rows: 1
   :widths: 25 12 63

   * - Port
     - Direction
     - Description
   * - ``inp``, ``inn``
     - in
     - illuminated and shielded detector strips (pads)
   * - ``ip``, ``in``, ``qp``, ``qn``
     - in
     - 8 GHz quadrature clocks, Q 90 degrees after I
   * - ``iref``
     - in
     - 20 uA bias reference
   * - ``cal_en``
     - in
     - high during slicer offset calibration
   * - ``rstb``
     - in
     - divider reset, low active
   * - ``seld[31:0]``, ``sele[31:0]``
     - in
     - cell selects of the data and edge interpolators, cell k on
       ``sel[2k+1:2k]`` (I 00, Q 01, Ib 11, Qb 10)
   * - ``trd0_[5:0]``, ``trd1_[5:0]``, ``tre0_[5:0]``, ``tre1_[5:0]``
     - in
     - slicer trims, bit 5 the sign, bits 4 to 0 the magnitude
   * - ``d0q[3:0]``, ``d1q[3:0]``, ``e0q[3:0]``, ``e1q[3:0]``
     - out
     - demultiplexed data and edge samples, changing on the fall of ck2
   * - ``ck2``, ``ck2b``
     - out
     - 2 GHz clock of the logic, which captures on the rise of ck2
   * - ``vdd``, ``vss``
     - supply
     - 0.7 V, 5% either way

LANE_RESULTS

Block figures
-------------

Figures from each block's own bench, on the schematic, as run while
designing with ``signoff sim``.

.. list-table:: Front end
   :header-rows: 1

   * - Bench and figure
     - tt
     - ss
     - ff
   * - ``detector_ac`` loss of the difference at 8 GHz (dB)
     - 4.00
     - 4.00
     - 4.00
   * - ``tia_ac`` transimpedance (dBOhm)
     - 55.15
     - 56.56
     - 53.30
   * - ``tia_ac`` bandwidth of detector and TIA (GHz)
     - 10.58
     - 11.53
     - 7.41
   * - ``tia_ac`` detector and TIA at 8 GHz against low frequency (dB)
     - -2.52
     - -1.62
     - -3.23
   * - ``tia_ac`` lift of the zero-nested path at 8 GHz (dB)
     - 3.11
     - 5.48
     - 1.57
   * - ``tia_ac`` power (mW)
     - 7.80
     - 5.74
     - 11.88
   * - ``tia_noise`` input-referred noise to 12 GHz (uA rms)
     - 1.91
     - 2.60
     - 1.62
   * - ``la_ac`` gain (dB)
     - 18.48
     - 14.69
     - 19.05
   * - ``la_ac`` bandwidth with four slicers (GHz)
     - 18.96
     - 17.41
     - 21.36
   * - ``la_ac`` offset-loop high-pass corner (MHz)
     - 2.82
     - 1.06
     - 4.97
   * - ``la_cal`` slicer-input residual with data and ``cal_en`` high (mV)
     - 0.010
     - 0.043
     - 0.010
   * - ``la_oc`` offset-loop range at the LA input (mV)
     - 60.2
     - 70.4
     - 52.4
   * - ``la_oc`` dummy-pair sigma at the slicers (mV)
     - 1.60
     - 1.50
     - 1.62

The detector's response is three first-order terms (drift 100 uA at 25 GHz,
substrate diffusion 60 uA at 0.3 GHz with 85% on the shielded strip, well
diffusion 22 uA at 1.5 GHz with 50% on the shielded strip) times a double pole
at 15.33 GHz, fitted for 4.0 dB of loss in the difference at 8 GHz, after
"Design of CMOS Receivers for Optical Communications", section 4.2.1. Its
pulse agrees with the inverse FFT of its .ac response within
``DETECTOR_PULSE_ERROR`` of the peak (``make detector-check``).

.. image:: plots/detector_loss.png

The TIA's combined response with the detector is 2.5 dB down at 8 GHz at tt
rather than flat, and the zero-nested path's own zero sits at 120 MHz, so it
lifts the response broadly. The LA's high-pass corner is 1.06 MHz at ss,
below the 2 MHz aimed at. Both are first-cut figures, not rows of the
specification.

.. list-table:: Clock path
   :header-rows: 1

   * - Bench and figure
     - tt
     - ss
     - ff
   * - ``pi`` codes a period
     - 64
     - 64
     - 64
   * - ``pi`` monotonic
     - 1
     - 1
     - 1
   * - ``pi`` INL against the best straight line (degrees)
     - 3.03
     - 3.23
     - 4.58
   * - ``clk_delay`` bench clock to ``clk`` at code 0 (ps)
     - 52.7
     - 67.9
     - 41.5
   * - ``clk_delay`` delay against supply (ps/mV)
     - -0.028
     - -0.044
     - -0.017
   * - ``clk_skew`` data to edge skew (ps)
     - 0.20
     - 0.24
     - 0.14
   * - ``clk_skew`` duty error, data and edge (ps)
     - -0.36, -0.29
     - -1.33, -1.31
     - 0.80, 0.85
   * - ``pi_r7`` ``clk_d`` period over code steps 15/16, 31/32, 63/0 (ps)
     - 124.88 to 126.44
     - 124.89 to 126.08
     - 124.87 to 126.25
   * - ``pi_r7`` ck2 period over the same steps (ps)
     - 499.97 to 501.45
     - 499.96 to 501.18
     - 499.98 to 501.38

Skew plus the data duty error plus half the edge duty error comes to 0.70 ps
at tt, 2.23 ps at ss and 1.37 ps at ff, against 2 ps in the plan's sampling
budget. The ss figure is over it and is open.

.. list-table:: Retiming
   :header-rows: 1

   * - Bench and figure
     - tt
     - ss
     - ff
   * - ``demux_r3`` walking one, errors of 32
     - 0
     - 0
     - 0
   * - ``demux_r3`` worst retiming or alignment slack (ps)
     - 12.6
     - 17.7
     - 9.9
   * - ``demux_r4`` worst split-flop slack (ps)
     - 19.8
     - 29.3
     - 14.0
   * - ``demux_r4`` ck2 fall to q (ps)
     - 29.8 to 34.5
     - 43.4 to 48.1
     - 21.1 to 25.5
   * - ``div_tran`` ck2 rise after ck4 fall (ps)
     - 29.9
     - 42.9
     - 21.7

``demux_r3`` drives each slicer from its own input source and clocks it from
bench pulses through bench CMOS drivers, with inputs of 2 mV and 150 mV. The
worst slack at every corner is the hold of the D0 retiming flop or of the D0
and E0 alignment latch. The logic's flow constrains its 16 inputs with the
ck2-to-q above.

SLICER_FIGURES
