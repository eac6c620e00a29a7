* die supply from the lane's current
.include ../header.spice
.include values.inc

* supply network into the die node vdie with the aggressor
Vsup vext 0 {vdd}
Rsup vext vl {0.2*res_scale}
Lsup vl vdie 0.5n
Cdie vdie 0 {1n*cap_scale}
.include aggressor.inc
.include lane_current.inc

.options klu
.control
tran 1p 26e-9 0 1p
let tlast = time[length(time) - 1]
echo "reached = $&tlast 26e-9"
set wr_singlescale
set wr_vecnames
wrdata supply.txt v(vdie)
.endc
.end
