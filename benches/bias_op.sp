* bias block operating point
Vdd vdd 0 {vdd}
Iref 0 iref 20u
Rref iref 0 1meg
Xb iref vbn_tia vbn_la vbs_la vbs_pi vdd 0 bias
.include $ROOT/benches/bias_lines.inc
.control
op
print v(vbn_tia) v(vbn_la) v(vbs_la) v(vbs_pi) v(xb.swing_ref) v(xb.sw_source) v(xb.gm_source)
echo "vbn_tia = $&v(vbn_tia)"
echo "vbs_la = $&v(vbs_la)"
let power_mw = -i(Vdd) * v(vdd) * 1e3
echo "power_mw = $&power_mw"
* bias lines at the operating point
* A line under 4 uA a fin, 40% of its 10 uA, is a bias that did not start, so the deck stops before any figure.
let line_vbn_tia_ua = -i(Vsense_tia)/10e-6
let line_vbn_la_ua = -i(Vsense_la)/10e-6
let line_vbs_la_ua = -i(Vsense_sla)/10e-6
let line_vbs_pi_ua = -i(Vsense_spi)/10e-6
echo "line_vbn_tia_ua = $&line_vbn_tia_ua"
echo "line_vbn_la_ua = $&line_vbn_la_ua"
echo "line_vbs_la_ua = $&line_vbs_la_ua"
echo "line_vbs_pi_ua = $&line_vbs_pi_ua"
let lines_low = (line_vbn_tia_ua lt 4) + (line_vbn_la_ua lt 4) + (line_vbs_la_ua lt 4) + (line_vbs_pi_ua lt 4)
if lines_low > 0
  echo "bias line under 4 uA a fin"
  quit 1
end
.endc
.end
