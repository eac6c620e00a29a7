* Every block deck places the slicer through this wrapper, so that a change of the
* cell's ports is one line here.
.subckt sampler inp inn clk trim5 trim4 trim3 trim2 trim1 trim0 q qb vbs vdd vss
Xcell inp inn clk trim5 trim4 trim3 trim2 trim1 trim0 q qb vbs vdd vss slicer
.ends
