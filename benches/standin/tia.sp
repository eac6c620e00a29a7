* behavioural stand-in of the tia, for debugging the lane bench only
.subckt tia inp inn outp outn vbn vdd vss
Vgp gp vss 0.35
Vgn gn vss 0.35
Rip inp gp 25
Rin inn gn 25
Bd d vss V = -500 * ((v(inp) - 0.35) - (v(inn) - 0.35)) / 25
Rd d dl 1k
Cd dl vss {1e-3 / (6.2832 * 1e3 * 12e9)}
Bp outp vss V = 0.5 + 0.5 * v(dl)
Bn outn vss V = 0.5 - 0.5 * v(dl)
.ends
