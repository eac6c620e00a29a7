.subckt divider clk clkb rstb ck4 ck4b ck2 ck2b vdd vss

* reset buffer
* 1 fin: static level
Nreset_n reset rstb vss vss nmos_lvt nfin=1
Nreset_p reset rstb vdd vdd pmos_lvt nfin=1
Nrun_n run reset vss vss nmos_lvt nfin=1
Nrun_p run reset vdd vdd pmos_lvt nfin=1

* ck4 master, open while clk is low
* 1 fin: minimal, 8 GHz toggle
Nmaster4_pass_n master4 clkb back4 vss nmos_lvt nfin=1
Nmaster4_pass_p master4 clk back4 vdd pmos_lvt nfin=1
* reset forces master4_out high
Nmaster4_nand_pa master4_out master4 vdd vdd pmos_lvt nfin=1
Nmaster4_nand_pb master4_out run vdd vdd pmos_lvt nfin=1
* 2 fins: stacked pair
Nmaster4_nand_na master4_out master4 stack4 vss nmos_lvt nfin=2
Nmaster4_nand_nb stack4 run vss vss nmos_lvt nfin=2
Nmaster4_keep_n master4_keep master4_out vss vss nmos_lvt nfin=1
Nmaster4_keep_p master4_keep master4_out vdd vdd pmos_lvt nfin=1
Nmaster4_hold_n master4 clk master4_keep vss nmos_lvt nfin=1
Nmaster4_hold_p master4 clkb master4_keep vdd pmos_lvt nfin=1

* ck4 slave, open while clk is high
Nslave4_pass_n slave4 clk master4_out vss nmos_lvt nfin=1
Nslave4_pass_p slave4 clkb master4_out vdd pmos_lvt nfin=1
* reset forces state4 low
* 2 fins: stacked pair
Nslave4_nor_pa state4 slave4 nor4 vdd pmos_lvt nfin=2
Nslave4_nor_pb nor4 reset vdd vdd pmos_lvt nfin=2
Nslave4_nor_na state4 slave4 vss vss nmos_lvt nfin=1
Nslave4_nor_nb state4 reset vss vss nmos_lvt nfin=1
* 1 fin: also feeds the master input
Nback4_n back4 state4 vss vss nmos_lvt nfin=1
Nback4_p back4 state4 vdd vdd pmos_lvt nfin=1
Nslave4_hold_n slave4 clkb back4 vss nmos_lvt nfin=1
Nslave4_hold_p slave4 clk back4 vdd pmos_lvt nfin=1

* ck4 drivers
* 1 fin: drives a 7-fin inverter
Nfeed4_n feed4 state4 vss vss nmos_lvt nfin=1
Nfeed4_p feed4 state4 vdd vdd pmos_lvt nfin=1
Nfeed4b_n feed4b back4 vss vss nmos_lvt nfin=1
Nfeed4b_p feed4b back4 vdd vdd pmos_lvt nfin=1
* 3 fins: four demultiplexers and the ck2 stage
Nck4_n ck4 feed4 vss vss nmos_lvt nfin=3
Nck4_p ck4 feed4 vdd vdd pmos_lvt nfin=4
Nck4b_n ck4b feed4b vss vss nmos_lvt nfin=3
Nck4b_p ck4b feed4b vdd vdd pmos_lvt nfin=4

* ck2 master, open while ck4 is high
Nmaster2_pass_n master2 ck4 back2 vss nmos_lvt nfin=1
Nmaster2_pass_p master2 ck4b back2 vdd pmos_lvt nfin=1
Nmaster2_nand_pa master2_out master2 vdd vdd pmos_lvt nfin=1
Nmaster2_nand_pb master2_out run vdd vdd pmos_lvt nfin=1
Nmaster2_nand_na master2_out master2 stack2 vss nmos_lvt nfin=2
Nmaster2_nand_nb stack2 run vss vss nmos_lvt nfin=2
Nmaster2_keep_n master2_keep master2_out vss vss nmos_lvt nfin=1
Nmaster2_keep_p master2_keep master2_out vdd vdd pmos_lvt nfin=1
Nmaster2_hold_n master2 ck4b master2_keep vss nmos_lvt nfin=1
Nmaster2_hold_p master2 ck4 master2_keep vdd pmos_lvt nfin=1

* ck2 slave, open while ck4 is low
* ck2 toggles on the fall of ck4, so its edges sit mid-way between the rises of ck4
Nslave2_pass_n slave2 ck4b master2_out vss nmos_lvt nfin=1
Nslave2_pass_p slave2 ck4 master2_out vdd pmos_lvt nfin=1
Nslave2_nor_pa state2 slave2 nor2 vdd pmos_lvt nfin=2
Nslave2_nor_pb nor2 reset vdd vdd pmos_lvt nfin=2
Nslave2_nor_na state2 slave2 vss vss nmos_lvt nfin=1
Nslave2_nor_nb state2 reset vss vss nmos_lvt nfin=1
Nback2_n back2 state2 vss vss nmos_lvt nfin=1
Nback2_p back2 state2 vdd vdd pmos_lvt nfin=1
Nslave2_hold_n slave2 ck4 back2 vss nmos_lvt nfin=1
Nslave2_hold_p slave2 ck4b back2 vdd pmos_lvt nfin=1

* ck2 drivers
* 2 fins: drives a 14-fin inverter
Nfeed2_n feed2 state2 vss vss nmos_lvt nfin=2
Nfeed2_p feed2 state2 vdd vdd pmos_lvt nfin=2
Nfeed2b_n feed2b back2 vss vss nmos_lvt nfin=1
Nfeed2b_p feed2b back2 vdd vdd pmos_lvt nfin=1
* 6 fins: four demultiplexers and the logic clock root
Nck2_n ck2 feed2 vss vss nmos_lvt nfin=6
Nck2_p ck2 feed2 vdd vdd pmos_lvt nfin=8
* 2 fins: spare phase, light load
Nck2b_n ck2b feed2b vss vss nmos_lvt nfin=2
Nck2b_p ck2b feed2b vdd vdd pmos_lvt nfin=2

* wire loads
Cw_reset reset vss {0.15f*cap_scale}
Cw_run run vss {0.15f*cap_scale}
Cw_master4 master4 vss {0.15f*cap_scale}
Cw_master4_out master4_out vss {0.15f*cap_scale}
Cw_master4_keep master4_keep vss {0.15f*cap_scale}
Cw_stack4 stack4 vss {0.15f*cap_scale}
Cw_slave4 slave4 vss {0.15f*cap_scale}
Cw_state4 state4 vss {0.15f*cap_scale}
Cw_nor4 nor4 vss {0.15f*cap_scale}
Cw_back4 back4 vss {0.15f*cap_scale}
Cw_feed4 feed4 vss {0.15f*cap_scale}
Cw_feed4b feed4b vss {0.15f*cap_scale}
Cw_master2 master2 vss {0.15f*cap_scale}
Cw_master2_out master2_out vss {0.15f*cap_scale}
Cw_master2_keep master2_keep vss {0.15f*cap_scale}
Cw_stack2 stack2 vss {0.15f*cap_scale}
Cw_slave2 slave2 vss {0.15f*cap_scale}
Cw_state2 state2 vss {0.15f*cap_scale}
Cw_nor2 nor2 vss {0.15f*cap_scale}
Cw_back2 back2 vss {0.15f*cap_scale}
Cw_feed2 feed2 vss {0.15f*cap_scale}
Cw_feed2b feed2b vss {0.15f*cap_scale}

.ends
