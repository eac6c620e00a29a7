Design failures
===============

Each entry is a failure met while designing the lane, with its cause and the
fix that was kept. Figures come from schematic simulations.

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

Eye width always 1 UI
   The TIA eye bench classed bits by the threshold, which makes every phase
   look open. Bits are now classed by the pattern at their centre.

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

Lane bench
----------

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
