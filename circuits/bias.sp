.subckt bias iref vbn_tia vbn_la vbn_pi vbn_ck vdd vss

* reference diode, 10 uA a fin
Nref iref iref vss vss nmos_lvt nfin=2
Cw_iref iref vss {0.15f*cap_scale}

* tia branch
Nm_tia p_tia iref vss vss nmos_lvt nfin=2
Npd_tia p_tia p_tia vdd vdd pmos_lvt nfin=2
Npm_tia vbn_tia p_tia vdd vdd pmos_lvt nfin=2
Nd_tia vbn_tia vbn_tia vss vss nmos_lvt nfin=2
* the diode drives long tail gates, so it is held by a local reservoir
Cd_tia vbn_tia vss {1p*cap_scale}
Cw_ptia p_tia vss {0.15f*cap_scale}

* la branch
Nm_la p_la iref vss vss nmos_lvt nfin=2
Npd_la p_la p_la vdd vdd pmos_lvt nfin=2
Npm_la vbn_la p_la vdd vdd pmos_lvt nfin=2
Nd_la vbn_la vbn_la vss vss nmos_lvt nfin=2
Cd_la vbn_la vss {1p*cap_scale}
Cw_pla p_la vss {0.15f*cap_scale}

* pi branch
Nm_pi p_pi iref vss vss nmos_lvt nfin=2
Npd_pi p_pi p_pi vdd vdd pmos_lvt nfin=2
Npm_pi vbn_pi p_pi vdd vdd pmos_lvt nfin=2
Nd_pi vbn_pi vbn_pi vss vss nmos_lvt nfin=2
Cd_pi vbn_pi vss {1p*cap_scale}
Cw_ppi p_pi vss {0.15f*cap_scale}

* clock branch
Nm_ck p_ck iref vss vss nmos_lvt nfin=2
Npd_ck p_ck p_ck vdd vdd pmos_lvt nfin=2
Npm_ck vbn_ck p_ck vdd vdd pmos_lvt nfin=2
Nd_ck vbn_ck vbn_ck vss vss nmos_lvt nfin=2
Cd_ck vbn_ck vss {1p*cap_scale}
Cw_pck p_ck vss {0.15f*cap_scale}

.ends
