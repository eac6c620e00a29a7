* interpolator and clock buffer, phase of all 64 codes

* supply and bias
Vdd vdd 0 {vdd}
Iref 0 iref 20u
Rref iref 0 1meg
Xbias iref vbn_tia vbn_la vbn_pi vbn_ck vdd 0 bias
Rhalf_top vdd half 100k
Rhalf_bottom half 0 100k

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

* edge interpolator input load
* the second interpolator on the same clocks is represented by its input network, its pair gates as a capacitor
Rload_ip ip load_ip {1k*res_scale}
Cload_ip load_ip 0 {150f*cap_scale}
Cseries_ip load_ip gate_ip {150f*cap_scale}
Cgate_ip gate_ip 0 {13f*cap_scale}
Rgate_ip gate_ip half {3k*res_scale}
Rload_in in load_in {1k*res_scale}
Cload_in load_in 0 {150f*cap_scale}
Cseries_in load_in gate_in {150f*cap_scale}
Cgate_in gate_in 0 {13f*cap_scale}
Rgate_in gate_in half {3k*res_scale}
Rload_qp qp load_qp {1k*res_scale}
Cload_qp load_qp 0 {150f*cap_scale}
Cseries_qp load_qp gate_qp {150f*cap_scale}
Cgate_qp gate_qp 0 {13f*cap_scale}
Rgate_qp gate_qp half {3k*res_scale}
Rload_qn qn load_qn {1k*res_scale}
Cload_qn load_qn 0 {150f*cap_scale}
Cseries_qn load_qn gate_qn {150f*cap_scale}
Cgate_qn gate_qn 0 {13f*cap_scale}
Rgate_qn gate_qn half {3k*res_scale}

* selects, one code every 375 ps from 1.5 ns
Vsel31 drive31 0 PWL(0 0 13480p 0 13500p {vdd})
Rsel31 drive31 sel31 1k
Vsel30 drive30 0 PWL(0 0 7480p 0 7500p {vdd} 19480p {vdd} 19500p 0)
Rsel30 drive30 sel30 1k
Vsel29 drive29 0 PWL(0 0 13105p 0 13125p {vdd} 25105p {vdd} 25125p 0)
Rsel29 drive29 sel29 1k
Vsel28 drive28 0 PWL(0 0 7105p 0 7125p {vdd} 19105p {vdd} 19125p 0)
Rsel28 drive28 sel28 1k
Vsel27 drive27 0 PWL(0 0 12730p 0 12750p {vdd} 24730p {vdd} 24750p 0)
Rsel27 drive27 sel27 1k
Vsel26 drive26 0 PWL(0 0 6730p 0 6750p {vdd} 18730p {vdd} 18750p 0)
Rsel26 drive26 sel26 1k
Vsel25 drive25 0 PWL(0 0 12355p 0 12375p {vdd} 24355p {vdd} 24375p 0)
Rsel25 drive25 sel25 1k
Vsel24 drive24 0 PWL(0 0 6355p 0 6375p {vdd} 18355p {vdd} 18375p 0)
Rsel24 drive24 sel24 1k
Vsel23 drive23 0 PWL(0 0 11980p 0 12000p {vdd} 23980p {vdd} 24000p 0)
Rsel23 drive23 sel23 1k
Vsel22 drive22 0 PWL(0 0 5980p 0 6000p {vdd} 17980p {vdd} 18000p 0)
Rsel22 drive22 sel22 1k
Vsel21 drive21 0 PWL(0 0 11605p 0 11625p {vdd} 23605p {vdd} 23625p 0)
Rsel21 drive21 sel21 1k
Vsel20 drive20 0 PWL(0 0 5605p 0 5625p {vdd} 17605p {vdd} 17625p 0)
Rsel20 drive20 sel20 1k
Vsel19 drive19 0 PWL(0 0 11230p 0 11250p {vdd} 23230p {vdd} 23250p 0)
Rsel19 drive19 sel19 1k
Vsel18 drive18 0 PWL(0 0 5230p 0 5250p {vdd} 17230p {vdd} 17250p 0)
Rsel18 drive18 sel18 1k
Vsel17 drive17 0 PWL(0 0 10855p 0 10875p {vdd} 22855p {vdd} 22875p 0)
Rsel17 drive17 sel17 1k
Vsel16 drive16 0 PWL(0 0 4855p 0 4875p {vdd} 16855p {vdd} 16875p 0)
Rsel16 drive16 sel16 1k
Vsel15 drive15 0 PWL(0 0 10480p 0 10500p {vdd} 22480p {vdd} 22500p 0)
Rsel15 drive15 sel15 1k
Vsel14 drive14 0 PWL(0 0 4480p 0 4500p {vdd} 16480p {vdd} 16500p 0)
Rsel14 drive14 sel14 1k
Vsel13 drive13 0 PWL(0 0 10105p 0 10125p {vdd} 22105p {vdd} 22125p 0)
Rsel13 drive13 sel13 1k
Vsel12 drive12 0 PWL(0 0 4105p 0 4125p {vdd} 16105p {vdd} 16125p 0)
Rsel12 drive12 sel12 1k
Vsel11 drive11 0 PWL(0 0 9730p 0 9750p {vdd} 21730p {vdd} 21750p 0)
Rsel11 drive11 sel11 1k
Vsel10 drive10 0 PWL(0 0 3730p 0 3750p {vdd} 15730p {vdd} 15750p 0)
Rsel10 drive10 sel10 1k
Vsel9 drive9 0 PWL(0 0 9355p 0 9375p {vdd} 21355p {vdd} 21375p 0)
Rsel9 drive9 sel9 1k
Vsel8 drive8 0 PWL(0 0 3355p 0 3375p {vdd} 15355p {vdd} 15375p 0)
Rsel8 drive8 sel8 1k
Vsel7 drive7 0 PWL(0 0 8980p 0 9000p {vdd} 20980p {vdd} 21000p 0)
Rsel7 drive7 sel7 1k
Vsel6 drive6 0 PWL(0 0 2980p 0 3000p {vdd} 14980p {vdd} 15000p 0)
Rsel6 drive6 sel6 1k
Vsel5 drive5 0 PWL(0 0 8605p 0 8625p {vdd} 20605p {vdd} 20625p 0)
Rsel5 drive5 sel5 1k
Vsel4 drive4 0 PWL(0 0 2605p 0 2625p {vdd} 14605p {vdd} 14625p 0)
Rsel4 drive4 sel4 1k
Vsel3 drive3 0 PWL(0 0 8230p 0 8250p {vdd} 20230p {vdd} 20250p 0)
Rsel3 drive3 sel3 1k
Vsel2 drive2 0 PWL(0 0 2230p 0 2250p {vdd} 14230p {vdd} 14250p 0)
Rsel2 drive2 sel2 1k
Vsel1 drive1 0 PWL(0 0 7855p 0 7875p {vdd} 19855p {vdd} 19875p 0)
Rsel1 drive1 sel1 1k
Vsel0 drive0 0 PWL(0 0 1855p 0 1875p {vdd} 13855p {vdd} 13875p 0)
Rsel0 drive0 sel0 1k

* interpolator and clock buffer
Xpi ip in qp qn
+ sel31 sel30 sel29 sel28 sel27 sel26 sel25 sel24 sel23 sel22 sel21 sel20 sel19 sel18 sel17 sel16
+ sel15 sel14 sel13 sel12 sel11 sel10 sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0
+ outp outn vbn_pi vdd 0 pi
Xck outp outn clk clkb vdd 0 clkbuf

* clock loads
* slicer, divider and retimer clock gates with their wiring, estimated
Cload_clk clk 0 6f
Cload_clkb clkb 0 7f

.options klu
.control
tran 1p 25.5n 0 1p

* phase of each code at the clock buffer output, from the ip source edge
let period = 125p
let reference = 0
let phase = vector(64)
let n = 0
while n < 64
  let window = 1.5n + n*375p + 125p
  meas tran first when v(clk)=v(half) rise=1 td=$&window
  meas tran second when v(clk)=v(half) rise=2 td=$&window
  let edge = (first + second - period)/2 - reference
  let phase[n] = edge - period*floor(edge/period)
  let n = n + 1
end

* steps, each wrapped into half a period
let step = vector(64)
let n = 0
while n < 64
  let next = n + 1 - 64*floor((n + 1)/64)
  let difference = phase[next] - phase[n]
  let step[n] = difference - period*floor(difference/period + 0.5)
  let n = n + 1
end
let turn = mean(step)*64
let codes = floor(64*period/turn + 0.5)
let monotonic = vecmin(step) gt 0

* inl against the least-squares line through the unwrapped phase
let unwrapped = vector(64)
let unwrapped[0] = phase[0]
let n = 1
while n < 64
  let unwrapped[n] = unwrapped[n - 1] + step[n - 1]
  let n = n + 1
end
let index = vector(64)
let slope = mean((index - mean(index))*(unwrapped - mean(unwrapped)))/mean((index - mean(index))^2)
let line = mean(unwrapped) + slope*(index - mean(index))
let inl_deg = vecmax(abs(unwrapped - line))*360/period
let dnl_deg = vecmax(abs(step*64/period - 1))*360/64
let delay_ps = phase[0]*1e12

echo "codes = $&codes"
echo "monotonic = $&monotonic"
echo "inl_deg = $&inl_deg"
echo "dnl_deg = $&dnl_deg"
echo "delay_ps = $&delay_ps"
.endc
.end
