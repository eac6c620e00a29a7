.subckt clkbuf inp inn clk clkb vdd vss

* input coupling
* each side is ac-coupled into an inverter held at its own trip point, so the interpolator common mode and the inverter threshold need not agree
Cc_p inp bias_p {30f*cap_scale}  $ 0.9 of the swing past the gate
Cc_n inn bias_n {30f*cap_scale}
Rf_p bias_p first_p {20k*res_scale}  $ 0.6 ns settling, passes 8 GHz
Rf_n bias_n first_n {20k*res_scale}

* gain stages
Nfirst_pn first_p bias_p vss vss nmos_slvt nfin=4  $ gain at 8 GHz with 20 mV in at ss
Nfirst_pp first_p bias_p vdd vdd pmos_slvt nfin=4
Nfirst_nn first_n bias_n vss vss nmos_slvt nfin=4
Nfirst_np first_n bias_n vdd vdd pmos_slvt nfin=4
Nsecond_pn second_p first_p vss vss nmos_slvt nfin=4  $ same ratio, so it sits at the same trip point
Nsecond_pp second_p first_p vdd vdd pmos_slvt nfin=4
Nsecond_nn second_n first_n vss vss nmos_slvt nfin=4
Nsecond_np second_n first_n vdd vdd pmos_slvt nfin=4
Nthird_pn third_p second_p vss vss nmos_slvt nfin=10  $ fanout of one and a half into the driver
Nthird_pp third_p second_p vdd vdd pmos_slvt nfin=14
Nthird_nn third_n second_n vss vss nmos_slvt nfin=10
Nthird_np third_n second_n vdd vdd pmos_slvt nfin=14

* output drivers
Ndrive_pn clk third_p vss vss nmos_lvt nfin=16  $ 14 ps edges at ss through the 20 um route into the slicers and clock pins
Ndrive_pp clk third_p vdd vdd pmos_lvt nfin=20
Ndrive_nn clkb third_n vss vss nmos_lvt nfin=16
Ndrive_np clkb third_n vdd vdd pmos_lvt nfin=20

* output keeper
* a weak cross-coupled pair on the full-swing outputs holds clk and clkb in antiphase without latching the small-signal stages
Nkeep_pn clkb clk vss vss nmos_lvt nfin=1  $ a sixteenth of the driver
Nkeep_pp clkb clk vdd vdd pmos_lvt nfin=1
Nkeep_nn clk clkb vss vss nmos_lvt nfin=1
Nkeep_np clk clkb vdd vdd pmos_lvt nfin=1

* wire loads
Cw_bias_p bias_p vss {0.15f*cap_scale}
Cw_bias_n bias_n vss {0.15f*cap_scale}
Cw_first_p first_p vss {0.15f*cap_scale}
Cw_first_n first_n vss {0.15f*cap_scale}
Cw_second_p second_p vss {0.15f*cap_scale}
Cw_second_n second_n vss {0.15f*cap_scale}
Cw_third_p third_p vss {0.15f*cap_scale}
Cw_third_n third_n vss {0.15f*cap_scale}
.ends
