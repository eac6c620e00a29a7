* inter-block route of the lane top as a pi section, its path chosen by number
* Resistance and capacitance a micron are the flow platform's layer figures for ASAP7 at
* each layer's minimum width, and routes=2 doubles every route for the wire-load run.
*   path 1: tia outputs to la inputs, 10 um on M6
*   path 2: la outputs to the slicer column's far end, 10 um on M6 and 8 um on M5
*   path 3: clock buffer to its slicers, divider and demultiplexers, 20 um on M7
*   path 4: demultiplexer or divider output to a pin of the logic, 30 um on M4
.subckt route near far vss path=0 routes=1
.param m4 = {path == 4 ? 30 : 0}
.param m5 = {path == 2 ? 8 : 0}
.param m6 = {path == 1 || path == 2 ? 10 : 0}
.param m7 = {path == 3 ? 20 : 0}
* An unknown path has no length, so the means a micron are 0/0 and the deck stops.
.param length = {m4 + m5 + m6 + m7}
.param ohm_um = {(m4*20.31 + m5*19.30 + m6*11.86 + m7*12.53)/length}
.param ff_um = {(m4*0.189 + m5*0.172 + m6*0.176 + m7*0.147)/length}
Rwire near far {routes*length*ohm_um*res_scale}
Cnear near vss {routes*length*ff_um*0.5e-15*cap_scale}
Cfar far vss {routes*length*ff_um*0.5e-15*cap_scale}
.ends
