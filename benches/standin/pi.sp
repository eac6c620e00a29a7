* behavioural stand-in of the interpolator, for debugging the lane bench only
.subckt pi ip in qp qn sel31 sel30 sel29 sel28 sel27 sel26 sel25 sel24 sel23 sel22 sel21 sel20 sel19 sel18 sel17 sel16 sel15 sel14 sel13 sel12 sel11 sel10 sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0 outp outn vbn vdd vss
Bi i0 vss V = v(ip) - v(in)
Ri i0 si 1k
Ci si vss 20f
Bq q0 vss V = v(qp) - v(qn)
Rq q0 sq 1k
Cq sq vss 20f
Bs s vss V = 0
+ + (1 - (v(sel1) > 0.35)) * (1 - (v(sel0) > 0.35)) * v(si) + (1 - (v(sel1) > 0.35)) * (v(sel0) > 0.35) * v(sq) - (v(sel1) > 0.35) * (v(sel0) > 0.35) * v(si) - (v(sel1) > 0.35) * (1 - (v(sel0) > 0.35)) * v(sq)
+ + (1 - (v(sel3) > 0.35)) * (1 - (v(sel2) > 0.35)) * v(si) + (1 - (v(sel3) > 0.35)) * (v(sel2) > 0.35) * v(sq) - (v(sel3) > 0.35) * (v(sel2) > 0.35) * v(si) - (v(sel3) > 0.35) * (1 - (v(sel2) > 0.35)) * v(sq)
+ + (1 - (v(sel5) > 0.35)) * (1 - (v(sel4) > 0.35)) * v(si) + (1 - (v(sel5) > 0.35)) * (v(sel4) > 0.35) * v(sq) - (v(sel5) > 0.35) * (v(sel4) > 0.35) * v(si) - (v(sel5) > 0.35) * (1 - (v(sel4) > 0.35)) * v(sq)
+ + (1 - (v(sel7) > 0.35)) * (1 - (v(sel6) > 0.35)) * v(si) + (1 - (v(sel7) > 0.35)) * (v(sel6) > 0.35) * v(sq) - (v(sel7) > 0.35) * (v(sel6) > 0.35) * v(si) - (v(sel7) > 0.35) * (1 - (v(sel6) > 0.35)) * v(sq)
+ + (1 - (v(sel9) > 0.35)) * (1 - (v(sel8) > 0.35)) * v(si) + (1 - (v(sel9) > 0.35)) * (v(sel8) > 0.35) * v(sq) - (v(sel9) > 0.35) * (v(sel8) > 0.35) * v(si) - (v(sel9) > 0.35) * (1 - (v(sel8) > 0.35)) * v(sq)
+ + (1 - (v(sel11) > 0.35)) * (1 - (v(sel10) > 0.35)) * v(si) + (1 - (v(sel11) > 0.35)) * (v(sel10) > 0.35) * v(sq) - (v(sel11) > 0.35) * (v(sel10) > 0.35) * v(si) - (v(sel11) > 0.35) * (1 - (v(sel10) > 0.35)) * v(sq)
+ + (1 - (v(sel13) > 0.35)) * (1 - (v(sel12) > 0.35)) * v(si) + (1 - (v(sel13) > 0.35)) * (v(sel12) > 0.35) * v(sq) - (v(sel13) > 0.35) * (v(sel12) > 0.35) * v(si) - (v(sel13) > 0.35) * (1 - (v(sel12) > 0.35)) * v(sq)
+ + (1 - (v(sel15) > 0.35)) * (1 - (v(sel14) > 0.35)) * v(si) + (1 - (v(sel15) > 0.35)) * (v(sel14) > 0.35) * v(sq) - (v(sel15) > 0.35) * (v(sel14) > 0.35) * v(si) - (v(sel15) > 0.35) * (1 - (v(sel14) > 0.35)) * v(sq)
+ + (1 - (v(sel17) > 0.35)) * (1 - (v(sel16) > 0.35)) * v(si) + (1 - (v(sel17) > 0.35)) * (v(sel16) > 0.35) * v(sq) - (v(sel17) > 0.35) * (v(sel16) > 0.35) * v(si) - (v(sel17) > 0.35) * (1 - (v(sel16) > 0.35)) * v(sq)
+ + (1 - (v(sel19) > 0.35)) * (1 - (v(sel18) > 0.35)) * v(si) + (1 - (v(sel19) > 0.35)) * (v(sel18) > 0.35) * v(sq) - (v(sel19) > 0.35) * (v(sel18) > 0.35) * v(si) - (v(sel19) > 0.35) * (1 - (v(sel18) > 0.35)) * v(sq)
+ + (1 - (v(sel21) > 0.35)) * (1 - (v(sel20) > 0.35)) * v(si) + (1 - (v(sel21) > 0.35)) * (v(sel20) > 0.35) * v(sq) - (v(sel21) > 0.35) * (v(sel20) > 0.35) * v(si) - (v(sel21) > 0.35) * (1 - (v(sel20) > 0.35)) * v(sq)
+ + (1 - (v(sel23) > 0.35)) * (1 - (v(sel22) > 0.35)) * v(si) + (1 - (v(sel23) > 0.35)) * (v(sel22) > 0.35) * v(sq) - (v(sel23) > 0.35) * (v(sel22) > 0.35) * v(si) - (v(sel23) > 0.35) * (1 - (v(sel22) > 0.35)) * v(sq)
+ + (1 - (v(sel25) > 0.35)) * (1 - (v(sel24) > 0.35)) * v(si) + (1 - (v(sel25) > 0.35)) * (v(sel24) > 0.35) * v(sq) - (v(sel25) > 0.35) * (v(sel24) > 0.35) * v(si) - (v(sel25) > 0.35) * (1 - (v(sel24) > 0.35)) * v(sq)
+ + (1 - (v(sel27) > 0.35)) * (1 - (v(sel26) > 0.35)) * v(si) + (1 - (v(sel27) > 0.35)) * (v(sel26) > 0.35) * v(sq) - (v(sel27) > 0.35) * (v(sel26) > 0.35) * v(si) - (v(sel27) > 0.35) * (1 - (v(sel26) > 0.35)) * v(sq)
+ + (1 - (v(sel29) > 0.35)) * (1 - (v(sel28) > 0.35)) * v(si) + (1 - (v(sel29) > 0.35)) * (v(sel28) > 0.35) * v(sq) - (v(sel29) > 0.35) * (v(sel28) > 0.35) * v(si) - (v(sel29) > 0.35) * (1 - (v(sel28) > 0.35)) * v(sq)
+ + (1 - (v(sel31) > 0.35)) * (1 - (v(sel30) > 0.35)) * v(si) + (1 - (v(sel31) > 0.35)) * (v(sel30) > 0.35) * v(sq) - (v(sel31) > 0.35) * (v(sel30) > 0.35) * v(si) - (v(sel31) > 0.35) * (1 - (v(sel30) > 0.35)) * v(sq)
Bp outp vss V = v(vdd) - 0.15 + 0.15 * tanh(4 * v(s) / 16)
Bn outn vss V = v(vdd) - 0.15 - 0.15 * tanh(4 * v(s) / 16)
.ends
