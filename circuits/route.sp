* inter-block routes of the lane top as pi sections
* Resistance and capacitance a micron are the flow platform's layer figures for ASAP7 at
* each layer's minimum width (routes are not widened), and routes=2 doubles every route
* for the wire-load run.

.subckt route near far vss length=1 ohm=1 ff=1 routes=1
Rwire near far {routes*length*ohm*res_scale}
Cnear near vss {routes*length*ff*0.5e-15*cap_scale}
Cfar far vss {routes*length*ff*0.5e-15*cap_scale}
.ends

* tia output to la input, 10 um on M6
* The blocks abut, and M6 is the horizontal layer with the least resistance.
.subckt route_front near far vss
Xwire near far vss route length=10 ohm=11.86 ff=0.176
.ends

* la output to the slicer column, 10 um on M6 and 8 um down the column's M5 spine
* The far end is the column's end, the farthest slicer gate.
.subckt route_slicers near far vss
Xacross near spine vss route length=10 ohm=11.86 ff=0.176
Xspine spine far vss route length=8 ohm=19.30 ff=0.172
Cw_spine spine vss {0.15f*cap_scale}
.ends

* clock buffer to its slicers, divider and demultiplexers, 20 um up on M7
* M7 has the least capacitance a micron, so the buffer's edge is loaded least.
.subckt route_clock near far vss
Xwire near far vss route length=20 ohm=12.53 ff=0.147
.ends

* demultiplexer or divider output to a pin of the logic, 30 um on M4
* The logic's pins sit on its left edge on M4, and 30 um reaches its farthest pin.
.subckt route_logic near far vss
Xwire near far vss route length=30 ohm=20.31 ff=0.189
.ends
