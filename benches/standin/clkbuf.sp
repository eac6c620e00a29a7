* behavioural stand-in of the clock buffer, for debugging the lane bench only
.subckt clkbuf inp inn clk clkb vdd vss
Bc c vss V = 0.5 + 0.5 * tanh(30 * (v(inp) - v(inn)))
Rc c cl 1k
Cc cl vss 8f
Bp clk vss V = v(vdd) * v(cl)
Bn clkb vss V = v(vdd) * (1 - v(cl))
.ends
