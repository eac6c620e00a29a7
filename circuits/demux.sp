.subckt demux_latch d clk clkb q vdd vss invert=1 drive=1

* 1 fin: minimal, 8 GHz
Npass_n store clk d vss nmos_lvt nfin=1
Npass_p store clkb d vdd pmos_lvt nfin=1
* wider in the output latches, which drive a route to the logic
Ninvert_n inverse store vss vss nmos_lvt nfin={invert}
Ninvert_p inverse store vdd vdd pmos_lvt nfin={invert}
Nout_n q inverse vss vss nmos_lvt nfin={drive}
Nout_p q inverse vdd vdd pmos_lvt nfin={drive}
Nhold_n store clkb q vss nmos_lvt nfin=1
Nhold_p store clk q vdd pmos_lvt nfin=1

Cw_store store vss {0.15f*cap_scale}
Cw_inverse inverse vss {0.15f*cap_scale}

.ends

.subckt demux d ck_launch ck_align ck4 ck2 q3 q2 q1 q0 vdd vss

* local clock inverses
* 2 fins: four pass gates or fewer
Nlaunch_n launch_b ck_launch vss vss nmos_lvt nfin=2
Nlaunch_p launch_b ck_launch vdd vdd pmos_lvt nfin=2
Nalign_n align_b ck_align vss vss nmos_lvt nfin=2
Nalign_p align_b ck_align vdd vdd pmos_lvt nfin=2
* 2 fins: ten pass gates at 4 GHz
Nck4_n ck4_b ck4 vss vss nmos_lvt nfin=2
Nck4_p ck4_b ck4 vdd vdd pmos_lvt nfin=2
* 2 fins: twenty pass gates at 2 GHz
Nck2_n ck2_b ck2 vss vss nmos_lvt nfin=2
Nck2_p ck2_b ck2 vdd vdd pmos_lvt nfin=2

* retiming on the rise of ck_launch
Xretime_master d launch_b ck_launch retime_master vdd vss demux_latch
Xretime_slave retime_master ck_launch launch_b retimed vdd vss demux_latch

* alignment, open while ck_align is high
* with ck_align on the retiming clock the latch is transparent, so every stream changes on clk_db
Xalign retimed ck_align align_b aligned vdd vss demux_latch

* split by ck4
Xrise4_master aligned ck4_b ck4 rise4_master vdd vss demux_latch
Xrise4_slave rise4_master ck4 ck4_b rise4 vdd vss demux_latch
Xfall4_master aligned ck4 ck4_b fall4_master vdd vss demux_latch
Xfall4_slave fall4_master ck4_b ck4 fall4_early vdd vss demux_latch
Xfall4_align fall4_early ck4 ck4_b fall4 vdd vss demux_latch

* split by ck2, outputs change on its fall
* q0 carries the earliest of the four samples and q3 the latest
* Each output latch drives 30 um of M4 and the logic's input buffer, about
* 8 fF at ss, so its output stage has 6 fins after a 2-fin stage.
Xfirst_master fall4 ck2_b ck2 first_master vdd vss demux_latch
Xfirst_slave first_master ck2 ck2_b first_held vdd vss demux_latch
Xfirst_out first_held ck2_b ck2 q0 vdd vss demux_latch invert=2 drive=6
Xsecond_master rise4 ck2_b ck2 second_master vdd vss demux_latch
Xsecond_slave second_master ck2 ck2_b second_held vdd vss demux_latch
Xsecond_out second_held ck2_b ck2 q1 vdd vss demux_latch invert=2 drive=6
Xthird_master fall4 ck2 ck2_b third_master vdd vss demux_latch
Xthird_slave third_master ck2_b ck2 q2 vdd vss demux_latch invert=2 drive=6
Xfourth_master rise4 ck2 ck2_b fourth_master vdd vss demux_latch
Xfourth_slave fourth_master ck2_b ck2 q3 vdd vss demux_latch invert=2 drive=6

* wire loads
Cw_launch_b launch_b vss {0.15f*cap_scale}
Cw_align_b align_b vss {0.15f*cap_scale}
Cw_ck4_b ck4_b vss {0.15f*cap_scale}
Cw_ck2_b ck2_b vss {0.15f*cap_scale}
Cw_retime_master retime_master vss {0.15f*cap_scale}
Cw_retimed retimed vss {0.15f*cap_scale}
Cw_aligned aligned vss {0.15f*cap_scale}
Cw_rise4_master rise4_master vss {0.15f*cap_scale}
Cw_rise4 rise4 vss {0.15f*cap_scale}
Cw_fall4_master fall4_master vss {0.15f*cap_scale}
Cw_fall4_early fall4_early vss {0.15f*cap_scale}
Cw_fall4 fall4 vss {0.15f*cap_scale}
Cw_first_master first_master vss {0.15f*cap_scale}
Cw_first_held first_held vss {0.15f*cap_scale}
Cw_second_master second_master vss {0.15f*cap_scale}
Cw_second_held second_held vss {0.15f*cap_scale}
Cw_third_master third_master vss {0.15f*cap_scale}
Cw_fourth_master fourth_master vss {0.15f*cap_scale}

.ends
