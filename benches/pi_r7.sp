* interpolator, clock buffer and divider across the code steps 15 to 16, 31 to 32 and 63 to 0
.csparam half={vdd/2}

* supply and bias
Vdd vdd 0 {vdd}
Iref 0 iref 20u
Rref iref 0 1meg
Xbias iref vbn_tia vbn_la vbn_pi vbn_ck vdd 0 bias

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

* selects
* each step is a single select edge, at 2.04, 4.585 and 7.1 ns, three different phases of the clock
* the jumps from 16 to 31 at 3 ns and from 32 to 63 at 5.5 ns only set up the next step, and the periods around them are left out
Vsel31 drive31 0 PWL(0 0 4565p 0 4585p {vdd} 7080p {vdd} 7100p 0)
Rsel31 drive31 sel31 1k
Vsel30 drive30 0 PWL(0 0 2020p 0 2040p {vdd} 5480p {vdd} 5500p 0)
Rsel30 drive30 sel30 1k
Vsel29 drive29 0 PWL(0 0 2980p 0 3000p {vdd} 5480p {vdd} 5500p 0)
Rsel29 drive29 sel29 1k
Vsel28 drive28 0 PWL(0 {vdd} 5480p {vdd} 5500p 0)
Rsel28 drive28 sel28 1k
Vsel27 drive27 0 PWL(0 0 2980p 0 3000p {vdd} 5480p {vdd} 5500p 0)
Rsel27 drive27 sel27 1k
Vsel26 drive26 0 PWL(0 {vdd} 5480p {vdd} 5500p 0)
Rsel26 drive26 sel26 1k
Vsel25 drive25 0 PWL(0 0 2980p 0 3000p {vdd} 5480p {vdd} 5500p 0)
Rsel25 drive25 sel25 1k
Vsel24 drive24 0 PWL(0 {vdd} 5480p {vdd} 5500p 0)
Rsel24 drive24 sel24 1k
Vsel23 drive23 0 PWL(0 0 2980p 0 3000p {vdd} 5480p {vdd} 5500p 0)
Rsel23 drive23 sel23 1k
Vsel22 drive22 0 PWL(0 {vdd} 5480p {vdd} 5500p 0)
Rsel22 drive22 sel22 1k
Vsel21 drive21 0 PWL(0 0 2980p 0 3000p {vdd} 5480p {vdd} 5500p 0)
Rsel21 drive21 sel21 1k
Vsel20 drive20 0 PWL(0 {vdd} 5480p {vdd} 5500p 0)
Rsel20 drive20 sel20 1k
Vsel19 drive19 0 PWL(0 0 2980p 0 3000p {vdd} 5480p {vdd} 5500p 0)
Rsel19 drive19 sel19 1k
Vsel18 drive18 0 PWL(0 {vdd} 5480p {vdd} 5500p 0)
Rsel18 drive18 sel18 1k
Vsel17 drive17 0 PWL(0 0 2980p 0 3000p {vdd} 5480p {vdd} 5500p 0)
Rsel17 drive17 sel17 1k
Vsel16 drive16 0 PWL(0 {vdd} 5480p {vdd} 5500p 0)
Rsel16 drive16 sel16 1k
Vsel15 drive15 0 PWL(0 0 2980p 0 3000p {vdd} 5480p {vdd} 5500p 0)
Rsel15 drive15 sel15 1k
Vsel14 drive14 0 PWL(0 {vdd} 5480p {vdd} 5500p 0)
Rsel14 drive14 sel14 1k
Vsel13 drive13 0 PWL(0 0 2980p 0 3000p {vdd} 5480p {vdd} 5500p 0)
Rsel13 drive13 sel13 1k
Vsel12 drive12 0 PWL(0 {vdd} 5480p {vdd} 5500p 0)
Rsel12 drive12 sel12 1k
Vsel11 drive11 0 PWL(0 0 2980p 0 3000p {vdd} 5480p {vdd} 5500p 0)
Rsel11 drive11 sel11 1k
Vsel10 drive10 0 PWL(0 {vdd} 5480p {vdd} 5500p 0)
Rsel10 drive10 sel10 1k
Vsel9 drive9 0 PWL(0 0 2980p 0 3000p {vdd} 5480p {vdd} 5500p 0)
Rsel9 drive9 sel9 1k
Vsel8 drive8 0 PWL(0 {vdd} 5480p {vdd} 5500p 0)
Rsel8 drive8 sel8 1k
Vsel7 drive7 0 PWL(0 0 2980p 0 3000p {vdd} 5480p {vdd} 5500p 0)
Rsel7 drive7 sel7 1k
Vsel6 drive6 0 PWL(0 {vdd} 5480p {vdd} 5500p 0)
Rsel6 drive6 sel6 1k
Vsel5 drive5 0 PWL(0 0 2980p 0 3000p {vdd} 5480p {vdd} 5500p 0)
Rsel5 drive5 sel5 1k
Vsel4 drive4 0 PWL(0 {vdd} 5480p {vdd} 5500p 0)
Rsel4 drive4 sel4 1k
Vsel3 drive3 0 PWL(0 0 2980p 0 3000p {vdd} 5480p {vdd} 5500p 0)
Rsel3 drive3 sel3 1k
Vsel2 drive2 0 PWL(0 {vdd} 5480p {vdd} 5500p 0)
Rsel2 drive2 sel2 1k
Vsel1 drive1 0 PWL(0 0 2980p 0 3000p {vdd} 5480p {vdd} 5500p 0)
Rsel1 drive1 sel1 1k
Vsel0 drive0 0 PWL(0 {vdd} 5480p {vdd} 5500p 0)
Rsel0 drive0 sel0 1k

* divider reset released at 0.6 ns
Vreset reset_source 0 PWL(0 0 0.6n 0 0.62n {vdd})
Rreset reset_source rstb 1k

* data interpolator, buffer and divider
Xpi ip in qp qn
+ sel31 sel30 sel29 sel28 sel27 sel26 sel25 sel24 sel23 sel22 sel21 sel20 sel19 sel18 sel17 sel16
+ sel15 sel14 sel13 sel12 sel11 sel10 sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0
+ outp outn vbn_pi vdd 0 pi
Xck outp outn clk_d clk_db vdd 0 clkbuf
Xdiv clk_d clk_db rstb ck4 ck4b ck2 ck2b vdd 0 divider

* demultiplexer clock loads, wired as in the lane
Xdd0 0 clk_d clk_db ck4 ck2 d0q3 d0q2 d0q1 d0q0 vdd 0 demux
Xdd1 0 clk_db clk_db ck4 ck2 d1q3 d1q2 d1q1 d1q0 vdd 0 demux
Xde0 0 clk_d clk_db ck4 ck2 e0q3 e0q2 e0q1 e0q0 vdd 0 demux
Xde1 0 clk_db clk_db ck4 ck2 e1q3 e1q2 e1q1 e1q0 vdd 0 demux

* slicer clock inputs and wiring, estimated
Cslicer_d clk_d 0 3f
Cslicer_db clk_db 0 3f
Clogic ck2 0 4f

* edge interpolator input load
* the second interpolator on the same clocks is represented by its input network, its pair gates as a capacitor
Rload_ip ip load_ip {1k*res_scale}
Cload_ip load_ip 0 {150f*cap_scale}
Cseries_ip load_ip gate_ip {150f*cap_scale}
Cgate_ip gate_ip 0 {13f*cap_scale}
Rgate_ip gate_ip gate_bias {3k*res_scale}
Rload_in in load_in {1k*res_scale}
Cload_in load_in 0 {150f*cap_scale}
Cseries_in load_in gate_in {150f*cap_scale}
Cgate_in gate_in 0 {13f*cap_scale}
Rgate_in gate_in gate_bias {3k*res_scale}
Rload_qp qp load_qp {1k*res_scale}
Cload_qp load_qp 0 {150f*cap_scale}
Cseries_qp load_qp gate_qp {150f*cap_scale}
Cgate_qp gate_qp 0 {13f*cap_scale}
Rgate_qp gate_qp gate_bias {3k*res_scale}
Rload_qn qn load_qn {1k*res_scale}
Cload_qn load_qn 0 {150f*cap_scale}
Cseries_qn load_qn gate_qn {150f*cap_scale}
Cgate_qn gate_qn 0 {13f*cap_scale}
Rgate_qn gate_qn gate_bias {3k*res_scale}
Rgate_top vdd gate_bias 100k
Rgate_bottom gate_bias 0 100k

.options klu
.control
tran 1p 8.3n 0 1p

* every clk_d and ck2 period after reset, except those around the set-up jumps
let start = 1.2n
let clock_min = 1
let clock_max = 0
let clock_count = 0
meas tran previous when v(clk_d)=half rise=1 td=start
let k = 2
while k < 56
  meas tran present when v(clk_d)=half rise=$&k td=start
  let period = present - previous
  let jump = 0
  if present gt 3n
    if previous lt 4n
      let jump = 1
    end
  end
  if present gt 5.5n
    if previous lt 6.5n
      let jump = 1
    end
  end
  if jump eq 0
    let clock_count = clock_count + 1
    if period lt clock_min
      let clock_min = period
    end
    if period gt clock_max
      let clock_max = period
    end
  end
  let previous = present
  let k = k + 1
end
let ck2_min = 1
let ck2_max = 0
let ck2_count = 0
meas tran previous when v(ck2)=half rise=1 td=start
let k = 2
while k < 14
  meas tran present when v(ck2)=half rise=$&k td=start
  let period = present - previous
  let jump = 0
  if present gt 3n
    if previous lt 4n
      let jump = 1
    end
  end
  if present gt 5.5n
    if previous lt 6.5n
      let jump = 1
    end
  end
  if jump eq 0
    let ck2_count = ck2_count + 1
    if period lt ck2_min
      let ck2_min = period
    end
    if period gt ck2_max
      let ck2_max = period
    end
  end
  let previous = present
  let k = k + 1
end
let clk_period_min_ps = clock_min*1e12
let clk_period_max_ps = clock_max*1e12
let ck2_period_min_ps = ck2_min*1e12
let ck2_period_max_ps = ck2_max*1e12
echo "clk_periods = $&clock_count"
echo "ck2_periods = $&ck2_count"
echo "clk_period_min_ps = $&clk_period_min_ps"
echo "clk_period_max_ps = $&clk_period_max_ps"
echo "ck2_period_min_ps = $&ck2_period_min_ps"
echo "ck2_period_max_ps = $&ck2_period_max_ps"
.endc
.end
