# tulip-lock

tulip-lock is a 16 Gb/s NRZ receive lane for the electrical side of a short-reach optical module, on the ASAP7 0.7 V FinFET models. Photocurrent from a spatially modulated detector goes in, four half-rate StrongARM slicers (two data, two edge) sample it on clocks from two phase interpolators, and a transistor 1:4 demultiplexer brings the four 8 Gb/s streams down to 16 bits at 2 GHz for the logic. The logic (SystemVerilog in `rtl/`) finishes the 1:4 into a 32-bit word at 500 MHz, steers the interpolators with a bang-bang clock and data recovery loop, and trains the lane: slicer offset calibration, a coarse phase sweep, loop acquisition and a PRBS7 check. A bit-by-bit C++ model (`model/`) around the Verilated logic takes its parameters from block simulations at the same corner, trains the lane and estimates its jitter tolerance, and the transistor lane runs on the codes and trims that the logic found on the model. The analog blocks are hand-written SPICE subcircuits in `circuits/`, one block a file. The TIA is a differential shunt-feedback amplifier whose forward path is a three-stage Cherry-Hooper: active feedback from its output into the first stage's output splits the poles of the core, and a second feedback path through an RC pole into the node between its second and third stages shapes the response against the detector's loss. Every loop of the TIA has a loop-gain bench (Tian's double injection), and its least phase margin is a row of the project's configuration. A constant-gm loop biases the gain stages and a constant-swing replica the limiting stages and interpolators.

```
 detector (bench)      +-----+   +---------+   +-> slicer D0 (clk_d)  -+
 illuminated --pad-->--| TIA |-->| LA + OC |---+-> slicer D1 (clk_db) -+   +-----------+   16 b @ 2 GHz
 shielded    --pad-->--|     |   |         |   +-> slicer E0 (clk_e)  -+-->| demux 1:4 |--------------> logic
                       +-----+   +---------+   +-> slicer E1 (clk_eb) -+   | x4 + div  |-- ck2 2 GHz -> logic
 I, Q 8 GHz (bench) -+-> PI data -> clock buffer -> clk_d, clk_db ---------+-----------+
                     +-> PI edge -> clock buffer -> clk_e, clk_eb (+ clkload dummy)
```

## Results

The table is `build/signoff/lane/spec/table.md` of `make check` (the CI command, `.ci/run`), copied as it was generated, from a run on a fresh clone of this repository at commit 4c6fecd on 2026-12-25 with an empty HOME. Every row of the table is met, the ten faults were each caught (2375 s), and the run ended SIGNOFF PASS with exit status 0. It took 116 minutes (6955 s) on the 8-core machine, against the 30 minutes that CI aims at and only 4 minutes inside the two hours at which a CI run is stopped (pending `ci-time`): 517 s of set-up, build and tests, 4064 s for the rows and 2375 s for the faults. The rows' critical path was the `lane20` bench (3110 s from 952 s in, behind the specification's earlier rows), with the flow (2899 s on 8 threads from 1023 s in) and the lane benches (3568 to 3717 s) close behind; the faults' was the flow run again for `input_delay_typo`. The pair bench's rows are not in CI: `make pair` judges them at tt, ss and ff (below, and the datasheet's section Second lane). The lane, frontend, noise, offset, interpolator, offset-loop and TIA loop figures come from ngspice on the schematic (no analog block is drawn), with wire loads of 0.15 fF a net and the inter-block routes of the datasheet's floorplan. The flow rows come from the routed logic with its extracted parasitics. The rows of the estimated error rate, lock time, acquisition range, eye agreement, margin differences and replayed supply come from the lane model against the transistor decks, whose parameters were measured on the schematic in the same run. The logic and reset rows come from the Verilated logic and Icarus.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| PRBS7 at 16 Gb/s through detector, pads, TIA, LA, slicers and demultiplexer on transistors, aggressor on, bits compared with those sent | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| bits compared in that run: two whole PRBS7 periods at least | at least 254 | 264 | bits | tt | 264 | 264 | met on the schematic |
| PRBS7 at 16 Gb/s on transistors at the typical corner, aggressor on | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| bits compared in the typical run | at least 254 | 264 | bits | tt | 264 | 264 | met on the schematic |
| differential eye height at the slicer input, on transistors, aggressor on | at least 60 | 271.87 | mV | ss | 271.87 | 271.87 | met on the schematic |
| eye width at the slicer input at zero differential, on transistors, aggressor on | at least 0.5 | 0.8545 | UI | ss | 0.8545 | 0.8545 | met on the schematic |
| fall of the slicer-input eye height with the aggressor on, from its quiet value, on the TIA and limiting-amplifier bench | at most 25 | 1.66 | % | ss | 1.66 | 1.66 | met on the schematic |
| input-referred noise current integrated to 12 GHz, from .noise | at most 3 | 2.6751 | uA rms | ss | 2.6751 | 2.6751 | met on the schematic |
| slicer offset after trim, worst of the fixed-seed mismatch run | at most 10 | 3.948 | mV | ff | 3.298 | 3.948 | met on the schematic |
| slicer offset before trim, worst of the same run, reported | no limit | 13.238 | mV | tt | 13.039 | 13.812 | measured on the schematic (stretch) |
| interpolator codes in one period of the 8 GHz clock | at least 64, at most 64 | 64 | codes per clock period | tt | 64 | 64 | met on the schematic |
| interpolator phase rises at every code step | at least 1 | 1 | 1 when every code step moves the phase forward | tt | 1 | 1 | met on the schematic |
| interpolator integral nonlinearity | at most 14 | 4.0825 | degrees | ss | 4.0825 | 4.0825 | met on the schematic |
| estimated error rate on the model with 0.4 UIpp sinusoidal jitter at 4 MHz and 100 ppm frequency offset | at most 1e-12 | 5.318e-175 |  | tt | 7.2918e-266 | 2.9624e-37 | met on the schematic |
| random jitter that the estimate assumes, reported | no limit | 0.85703 | ps rms | tt | 0.66122 | 1.4128 | measured on the schematic (stretch) |
| supply ripple that the estimate replays, reported | no limit | 14.988 | mV peak to peak | tt | 13.193 | 20.434 | measured on the schematic (stretch) |
| supply energy of the lane on transistors per bit at 16 Gb/s, clock buffers included, aggressor excluded | at most 1.8 | 0.71884 | pJ/bit | tt | 0.71884 | 0.71884 | met on the schematic |
| PRBS7 at 20 Gb/s on transistors | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic (stretch) |
| bits compared in the 20 Gb/s run | at least 254 | 264 | bits | tt | 264 | 264 | met on the schematic (stretch) |
| lock from reset on the model | at most 10 | 5.1075 | us | ss | 5.0315 | 5.1075 | met on the schematic (stretch) |
| slicer-input eye height of the model against the transistor lane at the same corner | at most 20 | 2.656 | % | ss | 0.278 | 2.656 | met on the schematic |
| failed checks of the self-checking logic bench | at most 0 | 0 |  | tt | 0 | 0 | met |
| cases run, one of them a calibration that cannot succeed | at least 3 | 15 |  | tt | 15 | 15 | met |
| outputs unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| outputs checked by the reset test | at least 1 | 1120 |  | tt | 1120 | 1120 | met |
| routing and DRC violations of the logic in the kit's stock OpenROAD flow | at most 0 | 0 |  | tt | 0 | 0 | met |
| worst setup slack at the slow corner with a 5% derate | at least 0 | 0.0149 | ns | tt | 0.0149 | 0.0149 | met |
| worst hold slack at the slow corner with a 5% derate | at least 0 | 0.0795 | ns | tt | 0.0795 | 0.0795 | met |
| worst setup slack at the fast corner with a 5% derate | at least 0 | 0.1311 | ns | tt | 0.1311 | 0.1311 | met |
| worst hold slack at the fast corner with a 5% derate | at least 0 | 0.0328 | ns | tt | 0.0328 | 0.0328 | met |
| phase margin of the TIA's shunt loop with every other loop closed, the least of the differential loop, the same with the LA load doubled and the common-mode loop, from Tian's double injection | at least 45 | 52.189 | degrees | ff | 52.189 | 69.986 | met on the schematic |
| failed known-answer tests of the lane model, the lane's stream map, clock shift and analysis among them | at most 0 | 0 |  | tt | 0 | 0 | met |
| tests run by that bench | at least 210 | 317 |  | tt | 317 | 317 | met |
| the logic's default wait after cal_en falls, the reset value of offset_wait in words of 2 ns, over the LA offset loop's time constant read from the 1/e point of the slicer-side error's decay | at least 5 | 5.021 | time constants | ss | 5.021 | 31.62 | met on the schematic |
| frequency offset up to which every offset scanned in 50 ppm steps to 300 ppm locks from reset on the model without jitter, the lesser of the two signs | at least 200 | 300 | ppm | tt | 300 | 300 | met on the schematic |
| retries of acquisition in the slowest of the jitter run's locks, at every start phase of each sign and at 100 ppm alone, so that the lock time holds without a retry | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| early time margin of data slicer D0 on the model's training run less that on the transistor lane, each eye folded on every clk_d crossing of the compared window plus the aperture | at least -2, at most 2 | -0.48411 | ps | ss | -0.48411 | -0.12368 | met on the schematic |
| late time margin of data slicer D0 on the model's training run less that on the transistor lane, each eye folded on every clk_d crossing of the compared window plus the aperture | at least -2, at most 2 | 1.3487 | ps | ff | 0.56034 | 1.3487 | met on the schematic |
| eye width of data slicer D0 on the model less that on the transistor lane, folded the same way; the width is the sum of the two margins, so two margin differences within 2 ps bound it by 4 ps | at least -4, at most 4 | 1.1785 | ps | ff | 0.3005 | 1.1785 | met on the schematic |
| early time margin of data slicer D1 on the model's training run less that on the transistor lane, each eye folded on every clk_db crossing of the compared window plus the aperture | at least -2, at most 2 | 0.75064 | ps | tt | 0.57453 | 0.75064 | met on the schematic |
| late time margin of data slicer D1 on the model's training run less that on the transistor lane, each eye folded on every clk_db crossing of the compared window plus the aperture | at least -2, at most 2 | 0.52878 | ps | ff | -0.33925 | 0.52878 | met on the schematic |
| eye width of data slicer D1 on the model less that on the transistor lane, folded the same way; the width is the sum of the two margins, so two margin differences within 2 ps bound it by 4 ps | at least -4, at most 4 | 1.2524 | ps | ff | 0.23528 | 1.2524 | met on the schematic |
| largest difference between the die supply that the model replays and the transistor lane's over the compared window; 1 mV moves a clock edge by 0.06 ps at ss and the LA's swing by 0.24% | at most 1 | 0.59143 | mV | ff | 0.14774 | 0.59143 | met on the schematic |
| peak-to-peak die supply that the model replays less the transistor lane's over the compared window | at least -1, at most 1 | 0.40207 | mV | ff | -0.0027923 | 0.40207 | met on the schematic |
| the demultiplexer outputs' delay from the fall of ck2, both read at the logic's pins at the end of the lane's routes with the kit cells that the logic puts there, inside the input delays of the flow's SDC: the lesser of the SDC's greatest less the greatest delay and the least delay less the SDC's least | at least 0 | 0.79 | ps | ss | 0.79 | 12.67 | met on the schematic |
| the same outputs' 10% to 90% rise and fall at the logic's pins inside the input transitions of the flow's SDC, the least of the four margins (greatest rise and fall under the SDC's greatest, least over its least) | at least 0 | 0.72 | ps | ss | 0.72 | 9.05 | met on the schematic |

## Running it

Two commands do all the set-up on a fresh machine of this project's kind. The first runs the transistor lane at the typical corner and prints, among its figures, the bits compared and the errors. The second builds everything from source (the measurement code, the Verilated model and the logic's lint and synthesis check), runs the measurement and model tests, the logic's smoke cases and the detector check, runs `signoff run` whole on each configuration in `signoff/`, and prints the open list. It is the command that CI runs. The lane took 51 to 55 CPU minutes of ngspice a corner with its block stage in the CI run above, and `make check` took 116 minutes on 8 cores, with the corners in parallel.

```
tools/setup.sh && make lane
tools/setup.sh && make check
```

`make flow` runs the logic through the kit's stock OpenROAD flow on ASAP7 in `build/flow`, as the sign-off's bench `flow` does in its own folder, and prints the routing and DRC violations, the worst setup and hold slack at the slow and fast corners with a 5% derate, and the unconstrained endpoints. `make layout-plot` then draws `doc/plots/lane_logic_layout.png` from that run's GDS.

The jitter-tolerance run (bench `model`) runs no transistor lane beyond the block stage's first 4.5 ns, so it reads `model/margin_gaps.txt`, the model's time margin less the transistor lane's for each data slicer and eye edge at each corner. Each positive gap is taken off the margin of every data sample of that slicer, so the estimate is never credited with margin that the transistors do not show. `make margin-gaps` writes the table from the `margins.txt` that the lane bench leaves in each corner's run folder (`LANE_RUNS`, by default those of `make check`), and it is remade and committed whenever the model, its parameters or the lane change.

`make crossed` runs each block's shortest bench and the operating point of the whole transistor lane at four corners beyond the signed-off three (slow and cold, fast and hot at low supply, and the passives against the transistors) and writes `doc/crossed_corners.txt`; CI does not run it, and it needs Python 3.11 or later.

`make pair` runs the pair bench, two lanes on the shared supply with lane B's pad beside lane A's, outside CI: `signoff run` on its own configuration, `benches/pair.toml`, judges the pair's rows at tt, ss and ff (about 2.4 CPU hours a corner, the three side by side in `build/signoff/pair`), after a check that its corners are the lane's, and `doc/pair_corners.txt` records the runs whether or not they pass. `make pair-plot` draws lane A's eye alone and beside B from a pair run (`PAIR_RUN`, by default the ss run of `make pair`).

`make wireloads` runs every bench that carries a row at tt, ss and ff in two copies of the project, one as it is and one with every wire load in `circuits/` doubled to 0.3 fF, and writes `doc/wireloads.rst` with the figures and their margins side by side. CI does not run it, and it takes about 13 CPU hours.

The project needs `signoff`, the sign-off command installed on the machine. Its last line is its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which `make check` prints. It also needs ngspice 45 with OSDI, the ASAP7 models and BSIM-CMG OSDI library under `$PDK_ROOT/asap7`, Verilator 5 and Icarus Verilog, which the machine provides. `make plots` remakes the plots in `doc/` and needs gnuplot.

## Layout

| Folder | Contents |
|---|---|
| `circuits/` | leaf blocks (bias, tia, la, slicer, pi, clkbuf, divider, demux, clkload) and the lane top `lane.sp` |
| `rtl/` | the logic, one module a file, in compile order in `rtl/files.f` |
| `model/` | the lane model around the Verilated logic (`make model`) |
| `benches/` | ngspice decks and command benches: the lane and model script (bench `lane20` runs it at 20 Gb/s with 10 GHz clocks), the pair bench of two lanes on the shared supply, the block decks that measure the model's parameters, the clock-path mismatch run, the noise and slicer-offset benches, the TIA's loop-gain and step benches, the bias start-up deck, the whole lane's operating point, the sampling-instant check, the logic and reset benches, and the crossed-corner configuration |
| `benches/blocks/` | the block decks that measure the lane model's parameters at a corner and their shared netlist fragments, run by `benches/blocks.sh` |
| `flow/` | the logic's OpenROAD flow on ASAP7: its ORFS configuration, SDC and the script that runs it and prints the bench's figures (`make flow`) |
| `benches/standin/` | behavioural stand-ins of the blocks, for debugging the lane bench only |
| `tools/lanemeas/` | measurement code in C++: pattern, bit comparison, eye, each data slicer's eye on its own clock, the model's replayed die supply against the deck's, energy, offset drift, detector check, noise integration, mismatch copies of a cell, clock-path changes under mismatch |
| `tools/crossed.py` | runs and tables the crossed corners (`make crossed`) |
| `tools/wireloads.py` | runs and tables the margins with doubled wire loads (`make wireloads`) |
| `tools/pair_table.sh`, `tools/pair_plot.sh` | table and eye plot of the pair bench (`make pair`, `make pair-plot`) |
| `tests/` | tests of the measurement code and the model, the logic's smoke cases, the logic bench's cases in `tests/cases/logic/`, and the planted faults in `tests/faults/` |
| `signoff/` | the locked limits, the configuration `lane.toml` and the open list `pending` |
| `doc/` | datasheet, design review, design failures, plots |

The list of what is open is `signoff/pending`.
