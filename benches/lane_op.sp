tulip-lock lane operating point at data code 0, edge code 16, trims 0

.include $ROOT/circuits/lane.sp
.include $ROOT/benches/detector.inc

* supply network and aggressor, as in the lane deck
Vsup vext 0 {vdd}
Rsup vext vl {0.2*res_scale}
Lsup vl vdie 0.5n
Cdie vdie 0 {1n*cap_scale}
Iagg vdie 0 PULSE(0 16m 0 50p 50p 950p 2n)
Vmeas vdie vlane 0

* detector at the PRBS7 mean that the lane deck holds before its pattern
Vpat pat 0 {64/127}
Xdet pat inp inn detector
Xpad inp inn pads
Iref 0 iref 20u
Rref iref 0 1meg

* quadrature clocks through 100 Ohm
Vip cip 0 PULSE(0 {vdd} 0 15p 15p 47.5p 125p)
Vin cin 0 PULSE({vdd} 0 0 15p 15p 47.5p 125p)
Vqp cqp 0 PULSE(0 {vdd} 31.25p 15p 15p 47.5p 125p)
Vqn cqn 0 PULSE({vdd} 0 31.25p 15p 15p 47.5p 125p)
Rip cip ip 100
Rin cin in 100
Rqp cqp qp 100
Rqn cqn qn 100

* reset released, calibration off
Vrst crst 0 {vdd}
Rrst crst rstb 1k
Vcal ccal 0 0
Rcal ccal cal_en 1k

* static controls through 1 kOhm
* data code 0, edge code 16
Vseld1 cseld1 0 0
Rseld1 cseld1 seld1 1k
Vseld0 cseld0 0 0
Rseld0 cseld0 seld0 1k
Vseld3 cseld3 0 0
Rseld3 cseld3 seld3 1k
Vseld2 cseld2 0 0
Rseld2 cseld2 seld2 1k
Vseld5 cseld5 0 0
Rseld5 cseld5 seld5 1k
Vseld4 cseld4 0 0
Rseld4 cseld4 seld4 1k
Vseld7 cseld7 0 0
Rseld7 cseld7 seld7 1k
Vseld6 cseld6 0 0
Rseld6 cseld6 seld6 1k
Vseld9 cseld9 0 0
Rseld9 cseld9 seld9 1k
Vseld8 cseld8 0 0
Rseld8 cseld8 seld8 1k
Vseld11 cseld11 0 0
Rseld11 cseld11 seld11 1k
Vseld10 cseld10 0 0
Rseld10 cseld10 seld10 1k
Vseld13 cseld13 0 0
Rseld13 cseld13 seld13 1k
Vseld12 cseld12 0 0
Rseld12 cseld12 seld12 1k
Vseld15 cseld15 0 0
Rseld15 cseld15 seld15 1k
Vseld14 cseld14 0 0
Rseld14 cseld14 seld14 1k
Vseld17 cseld17 0 0
Rseld17 cseld17 seld17 1k
Vseld16 cseld16 0 0
Rseld16 cseld16 seld16 1k
Vseld19 cseld19 0 0
Rseld19 cseld19 seld19 1k
Vseld18 cseld18 0 0
Rseld18 cseld18 seld18 1k
Vseld21 cseld21 0 0
Rseld21 cseld21 seld21 1k
Vseld20 cseld20 0 0
Rseld20 cseld20 seld20 1k
Vseld23 cseld23 0 0
Rseld23 cseld23 seld23 1k
Vseld22 cseld22 0 0
Rseld22 cseld22 seld22 1k
Vseld25 cseld25 0 0
Rseld25 cseld25 seld25 1k
Vseld24 cseld24 0 0
Rseld24 cseld24 seld24 1k
Vseld27 cseld27 0 0
Rseld27 cseld27 seld27 1k
Vseld26 cseld26 0 0
Rseld26 cseld26 seld26 1k
Vseld29 cseld29 0 0
Rseld29 cseld29 seld29 1k
Vseld28 cseld28 0 0
Rseld28 cseld28 seld28 1k
Vseld31 cseld31 0 0
Rseld31 cseld31 seld31 1k
Vseld30 cseld30 0 0
Rseld30 cseld30 seld30 1k
Vsele1 csele1 0 0
Rsele1 csele1 sele1 1k
Vsele0 csele0 0 {vdd}
Rsele0 csele0 sele0 1k
Vsele3 csele3 0 0
Rsele3 csele3 sele3 1k
Vsele2 csele2 0 {vdd}
Rsele2 csele2 sele2 1k
Vsele5 csele5 0 0
Rsele5 csele5 sele5 1k
Vsele4 csele4 0 {vdd}
Rsele4 csele4 sele4 1k
Vsele7 csele7 0 0
Rsele7 csele7 sele7 1k
Vsele6 csele6 0 {vdd}
Rsele6 csele6 sele6 1k
Vsele9 csele9 0 0
Rsele9 csele9 sele9 1k
Vsele8 csele8 0 {vdd}
Rsele8 csele8 sele8 1k
Vsele11 csele11 0 0
Rsele11 csele11 sele11 1k
Vsele10 csele10 0 {vdd}
Rsele10 csele10 sele10 1k
Vsele13 csele13 0 0
Rsele13 csele13 sele13 1k
Vsele12 csele12 0 {vdd}
Rsele12 csele12 sele12 1k
Vsele15 csele15 0 0
Rsele15 csele15 sele15 1k
Vsele14 csele14 0 {vdd}
Rsele14 csele14 sele14 1k
Vsele17 csele17 0 0
Rsele17 csele17 sele17 1k
Vsele16 csele16 0 {vdd}
Rsele16 csele16 sele16 1k
Vsele19 csele19 0 0
Rsele19 csele19 sele19 1k
Vsele18 csele18 0 {vdd}
Rsele18 csele18 sele18 1k
Vsele21 csele21 0 0
Rsele21 csele21 sele21 1k
Vsele20 csele20 0 {vdd}
Rsele20 csele20 sele20 1k
Vsele23 csele23 0 0
Rsele23 csele23 sele23 1k
Vsele22 csele22 0 {vdd}
Rsele22 csele22 sele22 1k
Vsele25 csele25 0 0
Rsele25 csele25 sele25 1k
Vsele24 csele24 0 {vdd}
Rsele24 csele24 sele24 1k
Vsele27 csele27 0 0
Rsele27 csele27 sele27 1k
Vsele26 csele26 0 {vdd}
Rsele26 csele26 sele26 1k
Vsele29 csele29 0 0
Rsele29 csele29 sele29 1k
Vsele28 csele28 0 {vdd}
Rsele28 csele28 sele28 1k
Vsele31 csele31 0 0
Rsele31 csele31 sele31 1k
Vsele30 csele30 0 {vdd}
Rsele30 csele30 sele30 1k

* trims 0
Vtrd0_5 ctrd0_5 0 0
Rtrd0_5 ctrd0_5 trd0_5 1k
Vtrd0_0 ctrd0_0 0 0
Rtrd0_0 ctrd0_0 trd0_0 1k
Vtrd0_1 ctrd0_1 0 0
Rtrd0_1 ctrd0_1 trd0_1 1k
Vtrd0_2 ctrd0_2 0 0
Rtrd0_2 ctrd0_2 trd0_2 1k
Vtrd0_3 ctrd0_3 0 0
Rtrd0_3 ctrd0_3 trd0_3 1k
Vtrd0_4 ctrd0_4 0 0
Rtrd0_4 ctrd0_4 trd0_4 1k
Vtrd1_5 ctrd1_5 0 0
Rtrd1_5 ctrd1_5 trd1_5 1k
Vtrd1_0 ctrd1_0 0 0
Rtrd1_0 ctrd1_0 trd1_0 1k
Vtrd1_1 ctrd1_1 0 0
Rtrd1_1 ctrd1_1 trd1_1 1k
Vtrd1_2 ctrd1_2 0 0
Rtrd1_2 ctrd1_2 trd1_2 1k
Vtrd1_3 ctrd1_3 0 0
Rtrd1_3 ctrd1_3 trd1_3 1k
Vtrd1_4 ctrd1_4 0 0
Rtrd1_4 ctrd1_4 trd1_4 1k
Vtre0_5 ctre0_5 0 0
Rtre0_5 ctre0_5 tre0_5 1k
Vtre0_0 ctre0_0 0 0
Rtre0_0 ctre0_0 tre0_0 1k
Vtre0_1 ctre0_1 0 0
Rtre0_1 ctre0_1 tre0_1 1k
Vtre0_2 ctre0_2 0 0
Rtre0_2 ctre0_2 tre0_2 1k
Vtre0_3 ctre0_3 0 0
Rtre0_3 ctre0_3 tre0_3 1k
Vtre0_4 ctre0_4 0 0
Rtre0_4 ctre0_4 tre0_4 1k
Vtre1_5 ctre1_5 0 0
Rtre1_5 ctre1_5 tre1_5 1k
Vtre1_0 ctre1_0 0 0
Rtre1_0 ctre1_0 tre1_0 1k
Vtre1_1 ctre1_1 0 0
Rtre1_1 ctre1_1 tre1_1 1k
Vtre1_2 ctre1_2 0 0
Rtre1_2 ctre1_2 tre1_2 1k
Vtre1_3 ctre1_3 0 0
Rtre1_3 ctre1_3 tre1_3 1k
Vtre1_4 ctre1_4 0 0
Rtre1_4 ctre1_4 tre1_4 1k

Xlane inp inn ip in qp qn iref cal_en rstb
+ seld31 seld30 seld29 seld28 seld27 seld26 seld25 seld24 seld23 seld22 seld21 seld20 seld19 seld18 seld17 seld16
+ seld15 seld14 seld13 seld12 seld11 seld10 seld9 seld8 seld7 seld6 seld5 seld4 seld3 seld2 seld1 seld0
+ sele31 sele30 sele29 sele28 sele27 sele26 sele25 sele24 sele23 sele22 sele21 sele20 sele19 sele18 sele17 sele16
+ sele15 sele14 sele13 sele12 sele11 sele10 sele9 sele8 sele7 sele6 sele5 sele4 sele3 sele2 sele1 sele0
+ trd0_5 trd0_4 trd0_3 trd0_2 trd0_1 trd0_0 trd1_5 trd1_4 trd1_3 trd1_2 trd1_1 trd1_0
+ tre0_5 tre0_4 tre0_3 tre0_2 tre0_1 tre0_0 tre1_5 tre1_4 tre1_3 tre1_2 tre1_1 tre1_0
+ d0q3 d0q2 d0q1 d0q0 d1q3 d1q2 d1q1 d1q0 e0q3 e0q2 e0q1 e0q0 e1q3 e1q2 e1q1 e1q0 ck2 ck2b
+ vlane 0 lane

.control
let converged = 0
op

* a failed op leaves no node voltages, so the let fails and no figure is printed
let const.converged = length(v(vlane))
if const.converged > 0
  let supply_ma = i(vmeas) * 1e3
  let vbn_tia = v(xlane.vbn_tia)
  let vbn_la = v(xlane.vbn_la)
  let vbs_pi = v(xlane.vbs_pi)
  let vbs_la = v(xlane.vbs_la)
  echo "op_converged = 1"
  echo "supply_ma = $&supply_ma"
  echo "vbn_tia = $&vbn_tia"
  echo "vbn_la = $&vbn_la"
  echo "vbs_pi = $&vbs_pi"
  echo "vbs_la = $&vbs_la"
else
  echo "the operating point did not converge"
end
.endc
.end
