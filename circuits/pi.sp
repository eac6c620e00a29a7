.subckt pi_cell ip in qp qn s1 s0 outp outn vbn vdd vss

* select inverters
Ns1n s1b s1 vss vss nmos_lvt nfin=1  $ static select, minimum size
Ns1p s1b s1 vdd vdd pmos_lvt nfin=1
Ns0n s0b s0 vss vss nmos_lvt nfin=1
Ns0p s0b s0 vdd vdd pmos_lvt nfin=1

* tail
Ntail tail vbn vss vss nmos_lvt nfin=10  $ about 95 uA, ten bias fins

* steering tree
* the upper select picks a half plane, the lower one a phase in it, so one gray step switches one level
Nhigh_a half_a s1b tail vss nmos_slvt nfin=16  $ 40 mV drop at the full tail current
Nhigh_b half_b s1 tail vss nmos_slvt nfin=16
Nlow_i source_i s0b half_a vss nmos_slvt nfin=16
Nlow_q source_q s0 half_a vss nmos_slvt nfin=16
Nlow_ib source_ib s0 half_b vss nmos_slvt nfin=16
Nlow_qb source_qb s0b half_b vss nmos_slvt nfin=16

* phase pairs
Ni_a outn ip source_i vss nmos_slvt nfin=8  $ slvt for tail headroom at 0.665 V
Ni_b outp in source_i vss nmos_slvt nfin=8
Nq_a outn qp source_q vss nmos_slvt nfin=8
Nq_b outp qn source_q vss nmos_slvt nfin=8
Nib_a outn in source_ib vss nmos_slvt nfin=8
Nib_b outp ip source_ib vss nmos_slvt nfin=8
Nqb_a outn qn source_qb vss nmos_slvt nfin=8
Nqb_b outp qp source_qb vss nmos_slvt nfin=8

* wire loads
Cw_s1b s1b vss {0.15f*cap_scale}
Cw_s0b s0b vss {0.15f*cap_scale}
Cw_tail tail vss {0.15f*cap_scale}
Cw_half_a half_a vss {0.15f*cap_scale}
Cw_half_b half_b vss {0.15f*cap_scale}
Cw_source_i source_i vss {0.15f*cap_scale}
Cw_source_q source_q vss {0.15f*cap_scale}
Cw_source_ib source_ib vss {0.15f*cap_scale}
Cw_source_qb source_qb vss {0.15f*cap_scale}
.ends

.subckt pi ip in qp qn
+ sel31 sel30 sel29 sel28 sel27 sel26 sel25 sel24 sel23 sel22 sel21 sel20 sel19 sel18 sel17 sel16
+ sel15 sel14 sel13 sel12 sel11 sel10 sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0
+ outp outn vbn vdd vss

* input shaping
* each clock is low-passed to a near triangle, whose ramps interpolate linearly, then ac-coupled to a common mode near vdd
Rs_ip ip shaped_ip {1k*res_scale}  $ 180 ps with the source and the shunt, a triangle at 8 GHz
Cs_ip shaped_ip vss {150f*cap_scale}
Cc_ip shaped_ip gate_ip {150f*cap_scale}  $ ten times the pair gates
Rb_ip gate_ip common {3k*res_scale}  $ high-pass near 300 MHz
Rs_in in shaped_in {1k*res_scale}
Cs_in shaped_in vss {150f*cap_scale}
Cc_in shaped_in gate_in {150f*cap_scale}
Rb_in gate_in common {3k*res_scale}
Rs_qp qp shaped_qp {1k*res_scale}
Cs_qp shaped_qp vss {150f*cap_scale}
Cc_qp shaped_qp gate_qp {150f*cap_scale}
Rb_qp gate_qp common {3k*res_scale}
Rs_qn qn shaped_qn {1k*res_scale}
Cs_qn shaped_qn vss {150f*cap_scale}
Cc_qn shaped_qn gate_qn {150f*cap_scale}
Rb_qn gate_qn common {3k*res_scale}

* gate common mode
Rtop vdd common {6k*res_scale}  $ 0.87 vdd
Rbottom common vss {40k*res_scale}
Ccommon common vss {1p*cap_scale}  $ quiet against gate kickback

* loads
Rlp vdd outp {200*res_scale}  $ 0.3 V full swing at 1.5 mA
Rln vdd outn {200*res_scale}
Clp outp vss {5f*cap_scale}  $ wiring across the cells
Cln outn vss {5f*cap_scale}

* unit cells
Xcell0 gate_ip gate_in gate_qp gate_qn sel1 sel0 outp outn vbn vdd vss pi_cell
Xcell1 gate_ip gate_in gate_qp gate_qn sel3 sel2 outp outn vbn vdd vss pi_cell
Xcell2 gate_ip gate_in gate_qp gate_qn sel5 sel4 outp outn vbn vdd vss pi_cell
Xcell3 gate_ip gate_in gate_qp gate_qn sel7 sel6 outp outn vbn vdd vss pi_cell
Xcell4 gate_ip gate_in gate_qp gate_qn sel9 sel8 outp outn vbn vdd vss pi_cell
Xcell5 gate_ip gate_in gate_qp gate_qn sel11 sel10 outp outn vbn vdd vss pi_cell
Xcell6 gate_ip gate_in gate_qp gate_qn sel13 sel12 outp outn vbn vdd vss pi_cell
Xcell7 gate_ip gate_in gate_qp gate_qn sel15 sel14 outp outn vbn vdd vss pi_cell
Xcell8 gate_ip gate_in gate_qp gate_qn sel17 sel16 outp outn vbn vdd vss pi_cell
Xcell9 gate_ip gate_in gate_qp gate_qn sel19 sel18 outp outn vbn vdd vss pi_cell
Xcell10 gate_ip gate_in gate_qp gate_qn sel21 sel20 outp outn vbn vdd vss pi_cell
Xcell11 gate_ip gate_in gate_qp gate_qn sel23 sel22 outp outn vbn vdd vss pi_cell
Xcell12 gate_ip gate_in gate_qp gate_qn sel25 sel24 outp outn vbn vdd vss pi_cell
Xcell13 gate_ip gate_in gate_qp gate_qn sel27 sel26 outp outn vbn vdd vss pi_cell
Xcell14 gate_ip gate_in gate_qp gate_qn sel29 sel28 outp outn vbn vdd vss pi_cell
Xcell15 gate_ip gate_in gate_qp gate_qn sel31 sel30 outp outn vbn vdd vss pi_cell

* wire loads
Cw_shaped_ip shaped_ip vss {0.15f*cap_scale}
Cw_gate_ip gate_ip vss {0.15f*cap_scale}
Cw_shaped_in shaped_in vss {0.15f*cap_scale}
Cw_gate_in gate_in vss {0.15f*cap_scale}
Cw_shaped_qp shaped_qp vss {0.15f*cap_scale}
Cw_gate_qp gate_qp vss {0.15f*cap_scale}
Cw_shaped_qn shaped_qn vss {0.15f*cap_scale}
Cw_gate_qn gate_qn vss {0.15f*cap_scale}
Cw_common common vss {0.15f*cap_scale}
.ends
