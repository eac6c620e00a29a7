divider transient at 8 GHz with reset release
.csparam half={vdd/2}
.csparam supply={vdd}

Vdd vdd 0 {vdd}
Vdivider vdd_divider 0 {vdd}

* bench clock, 15 ps edges through 100 ohm into a cmos buffer
Vclock source 0 pulse(0 {vdd} 100p 15p 15p 47.5p 125p)
Vclockb sourceb 0 pulse({vdd} 0 100p 15p 15p 47.5p 125p)
Rclock source buffer_in 100
Rclockb sourceb bufferb_in 100
Nbuf1_n buffer_mid buffer_in 0 0 nmos_lvt nfin=2
Nbuf1_p buffer_mid buffer_in vdd vdd pmos_lvt nfin=2
Nbuf2_n clk buffer_mid 0 0 nmos_lvt nfin=8
Nbuf2_p clk buffer_mid vdd vdd pmos_lvt nfin=8
Nbufb1_n bufferb_mid bufferb_in 0 0 nmos_lvt nfin=2
Nbufb1_p bufferb_mid bufferb_in vdd vdd pmos_lvt nfin=2
Nbufb2_n clkb bufferb_mid 0 0 nmos_lvt nfin=8
Nbufb2_p clkb bufferb_mid vdd vdd pmos_lvt nfin=8

* reset released at 1.05 ns, mid-way between clock rises
Vreset reset_source 0 pwl(0 0 1.04n 0 1.06n {vdd})
Rreset reset_source rstb 1k

Xdivider clk clkb rstb ck4 ck4b ck2 ck2b vdd_divider 0 divider

* four demultiplexers as in the lane
Xd0 0 clk clkb ck4 ck2 d0q3 d0q2 d0q1 d0q0 vdd 0 demux
Xd1 0 clkb clkb ck4 ck2 d1q3 d1q2 d1q1 d1q0 vdd 0 demux
Xe0 0 clk clkb ck4 ck2 e0q3 e0q2 e0q1 e0q0 vdd 0 demux
Xe1 0 clkb clkb ck4 ck2 e1q3 e1q2 e1q1 e1q0 vdd 0 demux
* logic clock root and route, estimate
Clogic ck2 0 4f

.options klu
.control
tran 1p 6n
let stop_ps = time[length(time)-1]*1e12
echo "stop_ps = $&stop_ps"

meas tran release when v(rstb)=half rise=1
meas tran clock_first when v(clk)=half rise=1 td=release
meas tran clock_second when v(clk)=half rise=2 td=release
meas tran ck4_first when v(ck4)=half rise=1 td=release
meas tran ck2_first when v(ck2)=half rise=1 td=release
let ck2_cycles = floor((ck2_first - clock_first) / 125p) + 1
let ck2_delay = (ck2_first - clock_second) * 1e12
let ck4_delay = (ck4_first - clock_first) * 1e12

meas tran ck4_start when v(ck4)=half rise=3 td=release
meas tran ck4_stop when v(ck4)=half rise=11 td=release
meas tran ck2_start when v(ck2)=half rise=2 td=release
meas tran ck2_stop when v(ck2)=half rise=6 td=release
let ck4_period = (ck4_stop - ck4_start) / 8 * 1e12
let ck2_period = (ck2_stop - ck2_start) / 4 * 1e12
meas tran ck4_fall when v(ck4)=half fall=3 td=release
meas tran ck2_high when v(ck2)=half fall=2 td=release
let ck4_duty = (ck4_fall - ck4_start) * 1e12
let ck2_duty = (ck2_high - ck2_start) * 1e12

meas tran ck4_fall_at when v(ck4)=half fall=1 td=release
meas tran ck2_rise_at when v(ck2)=half rise=1 td=release
let ck2_after_ck4 = (ck2_rise_at - ck4_fall_at) * 1e12

meas tran divider_current avg i(Vdivider) from=3n to=5n
let divider_power = -divider_current * supply * 1e3

echo "ck4_period_ps = $&ck4_period"
echo "ck2_period_ps = $&ck2_period"
echo "ck4_high_ps = $&ck4_duty"
echo "ck2_high_ps = $&ck2_duty"
echo "ck4_delay_ps = $&ck4_delay"
echo "ck2_first_rise_clock_cycle = $&ck2_cycles"
echo "ck2_delay_ps = $&ck2_delay"
echo "ck2_after_ck4_fall_ps = $&ck2_after_ck4"
echo "divider_power_mw = $&divider_power"
.endc
.end
