* behavioural stand-in of the limiting amplifier, for debugging the lane bench only
.subckt la inp inn outp outn cal_en vbn vbs vdd vss
Bi i vss V = v(inp) - v(inn)
Rl i lp 100k
Cl lp vss {1 / (6.2832 * 100k * 3e6)}
Blpp lpp vss V = 0.5 + 0.5 * v(lp)
Blpn lpn vss V = 0.5 - 0.5 * v(lp)
Bd d vss V = (v(cal_en) < 0.35) * 0.15 * tanh(4 * (v(i) - v(lp)) / 0.15)
Rd d dl 1k
Cd dl vss {1 / (6.2832 * 1e3 * 20e9)}
Bp outp vss V = v(vdd) - 0.1 + v(dl)
Bn outn vss V = v(vdd) - 0.1 - v(dl)
.ends
