* bias block operating point
Vdd vdd 0 {vdd}
Iref 0 iref 20u
Rref iref 0 1meg
Xb iref vbn_tia vbn_la vbn_pi vbn_ck vdd 0 bias
Vt dt 0 0.35
Nt dt vbn_tia 0 0 nmos_lvt nfin=10
.control
op
print v(vbn_tia) v(vbn_la) v(vbn_pi) v(vbn_ck) i(Vt) i(Vdd)
echo "vbn_tia = $&v(vbn_tia)"
let itail = -i(Vt)
echo "tail10_ua = $&itail"
.endc
.end
