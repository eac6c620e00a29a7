* data and edge clock paths at a 16-code offset with the loads of the lane
.csparam half={vdd/2}

* supply and bias
Vdd vdd 0 {vdd}
Iref 0 iref 20u
Rref iref 0 1meg
Xbias iref vbn_tia vbn_la vbs_la vbs_pi vdd 0 bias

* quadrature clocks, 8 GHz
* the clocks start from mid-rail, so the interpolator's ac coupling starts settled
Vip clock_ip 0 PWL(0 {vdd/2} 7.5p {vdd} 55p {vdd} 70p 0 117.5p 0 132.5p {vdd}) r=7.5p
Vin clock_in 0 PWL(0 {vdd/2} 7.5p 0 55p 0 70p {vdd} 117.5p {vdd} 132.5p 0) r=7.5p
Vqp clock_qp 0 PWL(0 {vdd/2} 7.5p 0 23.75p 0 38.75p {vdd} 86.25p {vdd} 101.25p 0 148.75p 0) r=23.75p
Vqn clock_qn 0 PWL(0 {vdd/2} 7.5p {vdd} 23.75p {vdd} 38.75p 0 86.25p 0 101.25p {vdd} 148.75p {vdd}) r=23.75p
Rip clock_ip ip 100
Rin clock_in in 100
Rqp clock_qp qp 100
Rqn clock_qn qn 100

* data codes 0 then 8, edge codes 16 then 24, switched at 1.6 ns
Vseld31 drive_seld31 0 0
Rseld31 drive_seld31 seld31 1k
Vseld30 drive_seld30 0 0
Rseld30 drive_seld30 seld30 1k
Vseld29 drive_seld29 0 0
Rseld29 drive_seld29 seld29 1k
Vseld28 drive_seld28 0 0
Rseld28 drive_seld28 seld28 1k
Vseld27 drive_seld27 0 0
Rseld27 drive_seld27 seld27 1k
Vseld26 drive_seld26 0 0
Rseld26 drive_seld26 seld26 1k
Vseld25 drive_seld25 0 0
Rseld25 drive_seld25 seld25 1k
Vseld24 drive_seld24 0 0
Rseld24 drive_seld24 seld24 1k
Vseld23 drive_seld23 0 0
Rseld23 drive_seld23 seld23 1k
Vseld22 drive_seld22 0 0
Rseld22 drive_seld22 seld22 1k
Vseld21 drive_seld21 0 0
Rseld21 drive_seld21 seld21 1k
Vseld20 drive_seld20 0 0
Rseld20 drive_seld20 seld20 1k
Vseld19 drive_seld19 0 0
Rseld19 drive_seld19 seld19 1k
Vseld18 drive_seld18 0 0
Rseld18 drive_seld18 seld18 1k
Vseld17 drive_seld17 0 0
Rseld17 drive_seld17 seld17 1k
Vseld16 drive_seld16 0 0
Rseld16 drive_seld16 seld16 1k
Vseld15 drive_seld15 0 0
Rseld15 drive_seld15 seld15 1k
Vseld14 drive_seld14 0 PWL(0 0 1580p 0 1600p {vdd})
Rseld14 drive_seld14 seld14 1k
Vseld13 drive_seld13 0 0
Rseld13 drive_seld13 seld13 1k
Vseld12 drive_seld12 0 PWL(0 0 1580p 0 1600p {vdd})
Rseld12 drive_seld12 seld12 1k
Vseld11 drive_seld11 0 0
Rseld11 drive_seld11 seld11 1k
Vseld10 drive_seld10 0 PWL(0 0 1580p 0 1600p {vdd})
Rseld10 drive_seld10 seld10 1k
Vseld9 drive_seld9 0 0
Rseld9 drive_seld9 seld9 1k
Vseld8 drive_seld8 0 PWL(0 0 1580p 0 1600p {vdd})
Rseld8 drive_seld8 seld8 1k
Vseld7 drive_seld7 0 0
Rseld7 drive_seld7 seld7 1k
Vseld6 drive_seld6 0 PWL(0 0 1580p 0 1600p {vdd})
Rseld6 drive_seld6 seld6 1k
Vseld5 drive_seld5 0 0
Rseld5 drive_seld5 seld5 1k
Vseld4 drive_seld4 0 PWL(0 0 1580p 0 1600p {vdd})
Rseld4 drive_seld4 seld4 1k
Vseld3 drive_seld3 0 0
Rseld3 drive_seld3 seld3 1k
Vseld2 drive_seld2 0 PWL(0 0 1580p 0 1600p {vdd})
Rseld2 drive_seld2 seld2 1k
Vseld1 drive_seld1 0 0
Rseld1 drive_seld1 seld1 1k
Vseld0 drive_seld0 0 PWL(0 0 1580p 0 1600p {vdd})
Rseld0 drive_seld0 seld0 1k
Vsele31 drive_sele31 0 0
Rsele31 drive_sele31 sele31 1k
Vsele30 drive_sele30 0 {vdd}
Rsele30 drive_sele30 sele30 1k
Vsele29 drive_sele29 0 0
Rsele29 drive_sele29 sele29 1k
Vsele28 drive_sele28 0 {vdd}
Rsele28 drive_sele28 sele28 1k
Vsele27 drive_sele27 0 0
Rsele27 drive_sele27 sele27 1k
Vsele26 drive_sele26 0 {vdd}
Rsele26 drive_sele26 sele26 1k
Vsele25 drive_sele25 0 0
Rsele25 drive_sele25 sele25 1k
Vsele24 drive_sele24 0 {vdd}
Rsele24 drive_sele24 sele24 1k
Vsele23 drive_sele23 0 0
Rsele23 drive_sele23 sele23 1k
Vsele22 drive_sele22 0 {vdd}
Rsele22 drive_sele22 sele22 1k
Vsele21 drive_sele21 0 0
Rsele21 drive_sele21 sele21 1k
Vsele20 drive_sele20 0 {vdd}
Rsele20 drive_sele20 sele20 1k
Vsele19 drive_sele19 0 0
Rsele19 drive_sele19 sele19 1k
Vsele18 drive_sele18 0 {vdd}
Rsele18 drive_sele18 sele18 1k
Vsele17 drive_sele17 0 0
Rsele17 drive_sele17 sele17 1k
Vsele16 drive_sele16 0 {vdd}
Rsele16 drive_sele16 sele16 1k
Vsele15 drive_sele15 0 PWL(0 0 1580p 0 1600p {vdd})
Rsele15 drive_sele15 sele15 1k
Vsele14 drive_sele14 0 {vdd}
Rsele14 drive_sele14 sele14 1k
Vsele13 drive_sele13 0 PWL(0 0 1580p 0 1600p {vdd})
Rsele13 drive_sele13 sele13 1k
Vsele12 drive_sele12 0 {vdd}
Rsele12 drive_sele12 sele12 1k
Vsele11 drive_sele11 0 PWL(0 0 1580p 0 1600p {vdd})
Rsele11 drive_sele11 sele11 1k
Vsele10 drive_sele10 0 {vdd}
Rsele10 drive_sele10 sele10 1k
Vsele9 drive_sele9 0 PWL(0 0 1580p 0 1600p {vdd})
Rsele9 drive_sele9 sele9 1k
Vsele8 drive_sele8 0 {vdd}
Rsele8 drive_sele8 sele8 1k
Vsele7 drive_sele7 0 PWL(0 0 1580p 0 1600p {vdd})
Rsele7 drive_sele7 sele7 1k
Vsele6 drive_sele6 0 {vdd}
Rsele6 drive_sele6 sele6 1k
Vsele5 drive_sele5 0 PWL(0 0 1580p 0 1600p {vdd})
Rsele5 drive_sele5 sele5 1k
Vsele4 drive_sele4 0 {vdd}
Rsele4 drive_sele4 sele4 1k
Vsele3 drive_sele3 0 PWL(0 0 1580p 0 1600p {vdd})
Rsele3 drive_sele3 sele3 1k
Vsele2 drive_sele2 0 {vdd}
Rsele2 drive_sele2 sele2 1k
Vsele1 drive_sele1 0 PWL(0 0 1580p 0 1600p {vdd})
Rsele1 drive_sele1 sele1 1k
Vsele0 drive_sele0 0 {vdd}
Rsele0 drive_sele0 sele0 1k

* controls
Vreset reset_source 0 PWL(0 0 0.6n 0 0.62n {vdd})
Rreset reset_source rstb 1k
Vtrim trim_source 0 0
Rtrim trim_source trim 1k
Vslicer_p slp 0 {vdd - 0.1 + 0.05}
Vslicer_n sln 0 {vdd - 0.1 - 0.05}

* interpolators and buffers
Xpid ip in qp qn
+ seld31 seld30 seld29 seld28 seld27 seld26 seld25 seld24 seld23 seld22 seld21 seld20 seld19 seld18 seld17 seld16
+ seld15 seld14 seld13 seld12 seld11 seld10 seld9 seld8 seld7 seld6 seld5 seld4 seld3 seld2 seld1 seld0
+ pidp pidn vbs_pi vdd 0 pi
Xpie ip in qp qn
+ sele31 sele30 sele29 sele28 sele27 sele26 sele25 sele24 sele23 sele22 sele21 sele20 sele19 sele18 sele17 sele16
+ sele15 sele14 sele13 sele12 sele11 sele10 sele9 sele8 sele7 sele6 sele5 sele4 sele3 sele2 sele1 sele0
+ piep pien vbs_pi vdd 0 pi
Xckd pidp pidn clk_d clk_db vdd 0 clkbuf
Xcke piep pien clk_e clk_eb vdd 0 clkbuf

* slicers
Xsd0 slp sln clk_d trim trim trim trim trim trim sd0 sd0b vbs_la vdd 0 slicer
Xsd1 slp sln clk_db trim trim trim trim trim trim sd1 sd1b vbs_la vdd 0 slicer
Xse0 slp sln clk_e trim trim trim trim trim trim se0 se0b vbs_la vdd 0 slicer
Xse1 slp sln clk_eb trim trim trim trim trim trim se1 se1b vbs_la vdd 0 slicer

* divider and demultiplexers, wired as in the lane
Xdiv clk_d clk_db rstb ck4 ck4b ck2 ck2b vdd 0 divider
Xdd0 sd0 clk_d clk_db ck4 ck2 d0q3 d0q2 d0q1 d0q0 vdd 0 demux
Xdd1 sd1 clk_db clk_db ck4 ck2 d1q3 d1q2 d1q1 d1q0 vdd 0 demux
Xde0 se0 clk_d clk_db ck4 ck2 e0q3 e0q2 e0q1 e0q0 vdd 0 demux
Xde1 se1 clk_db clk_db ck4 ck2 e1q3 e1q2 e1q1 e1q0 vdd 0 demux
Clogic ck2 0 4f

* edge clock dummy, as in the lane
Xckx clk_e clk_eb vdd 0 clkload

.options klu
.control
tran 1p 3.2n 0 1p

* skew of clk_e from clk_d less the 16 codes, and high time less half a period
let period = 125p
let offset = 31.25p
let skew_worst = 0
let duty_d_worst = 0
let duty_e_worst = 0
let window = 1.1n
let case = 0
while case < 2
  meas tran d_rise when v(clk_d)=half rise=1 td=$&window
  meas tran d_fall when v(clk_d)=half fall=1 td=d_rise
  meas tran e_rise when v(clk_e)=half rise=1 td=d_rise
  meas tran e_fall when v(clk_e)=half fall=1 td=e_rise
  let skew = e_rise - d_rise - offset
  let duty_d = d_fall - d_rise - period/2
  let duty_e = e_fall - e_rise - period/2
  if abs(skew) gt abs(skew_worst)
    let skew_worst = skew
  end
  if abs(duty_d) gt abs(duty_d_worst)
    let duty_d_worst = duty_d
  end
  if abs(duty_e) gt abs(duty_e_worst)
    let duty_e_worst = duty_e
  end
  let window = 2.7n
  let case = case + 1
end
let skew_ps = skew_worst*1e12
let duty_d_ps = duty_d_worst*1e12
let duty_e_ps = duty_e_worst*1e12
let budget_ps = abs(duty_d_ps) + abs(duty_e_ps)/2 + abs(skew_ps)
echo "skew_ps = $&skew_ps"
echo "duty_d_ps = $&duty_d_ps"
echo "duty_e_ps = $&duty_e_ps"
echo "budget_ps = $&budget_ps"
.endc
.end
