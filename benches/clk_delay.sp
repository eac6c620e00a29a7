* clock buffer delay, duty cycle and supply sensitivity at code 0

* supplies and bias
* the clock buffer has its own feed, so its share of the supply sensitivity can be stepped alone
Vdd vdd 0 {vdd}
Vsense_pi vdd vdd_pi 0
Vbuffer vdd_buffer vdd 0
Iref 0 iref 20u
Rref iref 0 1meg
Xbias iref vbn_tia vbn_la vbn_pi vbn_ck vdd 0 bias
Rhalf_top vdd_buffer half 100k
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

* selects at code 0
Vcode code_zero 0 0
Rsel31 code_zero sel31 1k
Rsel30 code_zero sel30 1k
Rsel29 code_zero sel29 1k
Rsel28 code_zero sel28 1k
Rsel27 code_zero sel27 1k
Rsel26 code_zero sel26 1k
Rsel25 code_zero sel25 1k
Rsel24 code_zero sel24 1k
Rsel23 code_zero sel23 1k
Rsel22 code_zero sel22 1k
Rsel21 code_zero sel21 1k
Rsel20 code_zero sel20 1k
Rsel19 code_zero sel19 1k
Rsel18 code_zero sel18 1k
Rsel17 code_zero sel17 1k
Rsel16 code_zero sel16 1k
Rsel15 code_zero sel15 1k
Rsel14 code_zero sel14 1k
Rsel13 code_zero sel13 1k
Rsel12 code_zero sel12 1k
Rsel11 code_zero sel11 1k
Rsel10 code_zero sel10 1k
Rsel9 code_zero sel9 1k
Rsel8 code_zero sel8 1k
Rsel7 code_zero sel7 1k
Rsel6 code_zero sel6 1k
Rsel5 code_zero sel5 1k
Rsel4 code_zero sel4 1k
Rsel3 code_zero sel3 1k
Rsel2 code_zero sel2 1k
Rsel1 code_zero sel1 1k
Rsel0 code_zero sel0 1k

* interpolator and clock buffer
Xpi ip in qp qn
+ sel31 sel30 sel29 sel28 sel27 sel26 sel25 sel24 sel23 sel22 sel21 sel20 sel19 sel18 sel17 sel16
+ sel15 sel14 sel13 sel12 sel11 sel10 sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0
+ outp outn vbn_pi vdd_pi 0 pi
Xck outp outn clk clkb vdd_buffer 0 clkbuf

* clock loads
* slicer, divider and retimer clock gates with their wiring, estimated
Cload_clk clk 0 6f
Cload_clkb clkb 0 7f

.options klu
.control
let period = 125p
let start = 1.5n
let case = 0
while case < 5

  tran 1p 2.1n 0 1p

  if case eq 0
    let nominal = v(vdd)[0]
    let high = nominal + 10m
    let low = nominal - 10m
    set supply_high = $&high
    set supply_low = $&low
    set supply_nominal = $&nominal
  end

* clk against the ip source edge, clkb against the in source edge
  meas tran clk_rise when v(clk)=v(half) rise=1 td=$&start
  meas tran clk_fall when v(clk)=v(half) fall=1 td=clk_rise
  meas tran clk_later when v(clk)=v(half) rise=4 td=$&start
  meas tran clkb_rise when v(clkb)=v(half) rise=1 td=$&start
  meas tran clkb_fall when v(clkb)=v(half) fall=1 td=clkb_rise
  meas tran current_pi avg i(Vsense_pi) from=$&start to=2.1n
  meas tran current_buffer avg i(Vbuffer) from=$&start to=2.1n
  let clk_edge = (clk_rise + clk_later - 3*period)/2
  let clk_delay = clk_edge - period*floor(clk_edge/period)
  let clkb_edge = clkb_rise - 62.5p
  let clkb_delay = clkb_edge - period*floor(clkb_edge/period)
  let clk_duty = (clk_fall - clk_rise)/period
  let clkb_duty = (clkb_fall - clkb_rise)/period
  set clk_delay_$&case = $&clk_delay
  set clkb_delay_$&case = $&clkb_delay

  if case eq 0
    let clk_delay_ps = clk_delay*1e12
    let clkb_delay_ps = clkb_delay*1e12
    let clk_duty_pct = clk_duty*100
    let clkb_duty_pct = clkb_duty*100
    let pi_mw = current_pi*v(vdd)[0]*1e3
    let buffer_mw = -current_buffer*v(vdd)[0]*1e3
    echo "clk_delay_ps = $&clk_delay_ps"
    echo "clkb_delay_ps = $&clkb_delay_ps"
    echo "clk_duty_pct = $&clk_duty_pct"
    echo "clkb_duty_pct = $&clkb_duty_pct"
    echo "pi_mw = $&pi_mw"
    echo "buffer_mw = $&buffer_mw"
    alter vdd dc = $supply_high
  end
  if case eq 1
    alter vdd dc = $supply_low
  end
  if case eq 2
    alter vdd dc = $supply_nominal
    alter vbuffer dc = 10m
  end
  if case eq 3
    alter vbuffer dc = -10m
  end
  let case = case + 1
end

* delay per mV, whole path and buffer alone
let clk_ps_per_mv = ($clk_delay_1 - $clk_delay_2)*1e12/20
let clkb_ps_per_mv = ($clkb_delay_1 - $clkb_delay_2)*1e12/20
let buffer_clk_ps_per_mv = ($clk_delay_3 - $clk_delay_4)*1e12/20
let buffer_clkb_ps_per_mv = ($clkb_delay_3 - $clkb_delay_4)*1e12/20
echo "clk_ps_per_mv = $&clk_ps_per_mv"
echo "clkb_ps_per_mv = $&clkb_ps_per_mv"
echo "buffer_clk_ps_per_mv = $&buffer_clk_ps_per_mv"
echo "buffer_clkb_ps_per_mv = $&buffer_clkb_ps_per_mv"
.endc
.end
