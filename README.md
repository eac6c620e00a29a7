# tulip-lock

tulip-lock is a 16 Gb/s NRZ receive lane for the electrical side of a short-reach optical module, on the ASAP7 0.7 V FinFET models. Photocurrent from a spatially modulated detector goes in, and the lane's own half-rate bang-bang clock recovery retimes it into four 8 Gb/s streams, which a transistor 1:4 demultiplexer brings down to 16 bits at 2 GHz for the logic. The analog blocks are hand-written SPICE subcircuits in `circuits/`, one block a file. The TIA is a differential shunt-feedback amplifier whose forward path is a three-stage Cherry-Hooper with zero-nested active feedback, and a second feedback path through an RC pole into the node between its second and third stages peaks the response against the detector's loss.

```
 detector (bench)      +-----+   +---------+   +-> slicer D0 (clk_d)  -+
 illuminated --pad-->--| TIA |-->| LA + OC |---+-> slicer D1 (clk_db) -+   +-----------+   16 b @ 2 GHz
 shielded    --pad-->--|     |   |         |   +-> slicer E0 (clk_e)  -+-->| demux 1:4 |--------------> logic
                       +-----+   +---------+   +-> slicer E1 (clk_eb) -+   | x4 + div  |-- ck2 2 GHz -> logic
 I, Q 8 GHz (bench) -+-> PI data -> clock buffer -> clk_d, clk_db ---------+-----------+
                     +-> PI edge -> clock buffer -> clk_e, clk_eb (+ clkload dummy)
```

## Results

RESULTS_TABLE

## Running it

Two commands do all the set-up on a fresh machine of this project's kind. The first runs the transistor lane at the typical corner and prints, among its figures, the bits compared and the errors. The second builds everything from source, runs the measurement tests and the detector check, runs `signoff run` whole on each configuration in `signoff/`, and prints the open list. It is the command that CI runs.

```
tools/setup.sh && make lane
tools/setup.sh && make check
```

The project needs `signoff`, the sign-off command installed on the machine. Its last line is its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which `make check` prints. It also needs ngspice 45 with OSDI, and the ASAP7 models and BSIM-CMG OSDI library under `$PDK_ROOT/asap7`, which the machine provides. `make plots` remakes the plots in `doc/` and needs gnuplot.

## Layout

| Folder | Contents |
|---|---|
| `circuits/` | leaf blocks (bias, tia, la, slicer, pi, clkbuf, divider, demux, clkload) and the lane top `lane.sp` |
| `benches/` | ngspice decks and command benches, the bench detector, the codes applied to the lane |
| `benches/standin/` | behavioural stand-ins of the blocks, for debugging the lane bench only |
| `tools/lanemeas/` | measurement code in C++: pattern, bit comparison, eye, energy, offset drift, detector check |
| `tests/` | tests of the measurement code, with inputs in `tests/cases/` |
| `signoff/` | the locked limits, the configuration `lane.toml` and the open list `pending` |
| `doc/` | datasheet, design review, design failures |

The lane model, the logic and its flow are not built yet, and neither are the noise, offset and lane20 benches. The list of what is open is `signoff/pending`.
