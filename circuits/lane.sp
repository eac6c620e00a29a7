.subckt lane inp inn ip in qp qn iref cal_en rstb
+ seld31 seld30 seld29 seld28 seld27 seld26 seld25 seld24 seld23 seld22 seld21 seld20 seld19 seld18 seld17 seld16
+ seld15 seld14 seld13 seld12 seld11 seld10 seld9 seld8 seld7 seld6 seld5 seld4 seld3 seld2 seld1 seld0
+ sele31 sele30 sele29 sele28 sele27 sele26 sele25 sele24 sele23 sele22 sele21 sele20 sele19 sele18 sele17 sele16
+ sele15 sele14 sele13 sele12 sele11 sele10 sele9 sele8 sele7 sele6 sele5 sele4 sele3 sele2 sele1 sele0
+ trd0_5 trd0_4 trd0_3 trd0_2 trd0_1 trd0_0
+ trd1_5 trd1_4 trd1_3 trd1_2 trd1_1 trd1_0
+ tre0_5 tre0_4 tre0_3 tre0_2 tre0_1 tre0_0
+ tre1_5 tre1_4 tre1_3 tre1_2 tre1_1 tre1_0
+ d0q3 d0q2 d0q1 d0q0 d1q3 d1q2 d1q1 d1q0 e0q3 e0q2 e0q1 e0q0 e1q3 e1q2 e1q1 e1q0 ck2 ck2b
+ vdd vss

* bias
Xbias iref vbn_tia vbn_la vbs_la vbs_pi vdd vss bias

* front end
Xtia inp inn tiap tian vbn_tia vdd vss tia
Xla lainp lainn lap lan cal_en vbn_la vbs_la vdd vss la

* interpolators and clock buffers
Xpid ip in qp qn
+ seld31 seld30 seld29 seld28 seld27 seld26 seld25 seld24 seld23 seld22 seld21 seld20 seld19 seld18 seld17 seld16
+ seld15 seld14 seld13 seld12 seld11 seld10 seld9 seld8 seld7 seld6 seld5 seld4 seld3 seld2 seld1 seld0
+ pidp pidn vbs_pi vdd vss pi
Xpie ip in qp qn
+ sele31 sele30 sele29 sele28 sele27 sele26 sele25 sele24 sele23 sele22 sele21 sele20 sele19 sele18 sele17 sele16
+ sele15 sele14 sele13 sele12 sele11 sele10 sele9 sele8 sele7 sele6 sele5 sele4 sele3 sele2 sele1 sele0
+ piep pien vbs_pi vdd vss pi
Xckd pidp pidn ckd ckdb vdd vss clkbuf
Xcke piep pien cke ckeb vdd vss clkbuf

* slicers
Xsd0 slp sln clk_d trd0_5 trd0_4 trd0_3 trd0_2 trd0_1 trd0_0 sd0 sd0b vbs_la vdd vss slicer
Xsd1 slp sln clk_db trd1_5 trd1_4 trd1_3 trd1_2 trd1_1 trd1_0 sd1 sd1b vbs_la vdd vss slicer
Xse0 slp sln clk_e tre0_5 tre0_4 tre0_3 tre0_2 tre0_1 tre0_0 se0 se0b vbs_la vdd vss slicer
Xse1 slp sln clk_eb tre1_5 tre1_4 tre1_3 tre1_2 tre1_1 tre1_0 se1 se1b vbs_la vdd vss slicer

* divider and demultiplexers
Xdiv clk_d clk_db rstb ck4 ck4b div_ck2 div_ck2b vdd vss divider
Xdd0 sd0 clk_d clk_db ck4 div_ck2 dd0_q3 dd0_q2 dd0_q1 dd0_q0 vdd vss demux
Xdd1 sd1 clk_db clk_db ck4 div_ck2 dd1_q3 dd1_q2 dd1_q1 dd1_q0 vdd vss demux
Xde0 se0 clk_d clk_db ck4 div_ck2 de0_q3 de0_q2 de0_q1 de0_q0 vdd vss demux
Xde1 se1 clk_db clk_db ck4 div_ck2 de1_q3 de1_q2 de1_q1 de1_q0 vdd vss demux

* edge clock dummy
* the edge buffer carries a copy of the divider and retimer gate load, so both buffers see the same load
Xckx clk_e clk_eb vdd vss clkload

* routes between blocks, as set out in the floorplan (paths of the route cell)
Xr_tiap tiap lainp vss route path=1
Xr_tian tian lainn vss route path=1
Xr_slp lap slp vss route path=2
Xr_sln lan sln vss route path=2
Xr_clk_d ckd clk_d vss route path=3
Xr_clk_db ckdb clk_db vss route path=3
Xr_clk_e cke clk_e vss route path=3
Xr_clk_eb ckeb clk_eb vss route path=3
Xr_ck2 div_ck2 ck2 vss route path=4
Xr_ck2b div_ck2b ck2b vss route path=4
Xr_d0q3 dd0_q3 d0q3 vss route path=4
Xr_d0q2 dd0_q2 d0q2 vss route path=4
Xr_d0q1 dd0_q1 d0q1 vss route path=4
Xr_d0q0 dd0_q0 d0q0 vss route path=4
Xr_d1q3 dd1_q3 d1q3 vss route path=4
Xr_d1q2 dd1_q2 d1q2 vss route path=4
Xr_d1q1 dd1_q1 d1q1 vss route path=4
Xr_d1q0 dd1_q0 d1q0 vss route path=4
Xr_e0q3 de0_q3 e0q3 vss route path=4
Xr_e0q2 de0_q2 e0q2 vss route path=4
Xr_e0q1 de0_q1 e0q1 vss route path=4
Xr_e0q0 de0_q0 e0q0 vss route path=4
Xr_e1q3 de1_q3 e1q3 vss route path=4
Xr_e1q2 de1_q2 e1q2 vss route path=4
Xr_e1q1 de1_q1 e1q1 vss route path=4
Xr_e1q0 de1_q0 e1q0 vss route path=4

* wire loads
Cw_vbn_tia vbn_tia vss {0.15f*cap_scale}
Cw_vbn_la vbn_la vss {0.15f*cap_scale}
Cw_vbs_la vbs_la vss {0.15f*cap_scale}
Cw_vbs_pi vbs_pi vss {0.15f*cap_scale}
Cw_tiap tiap vss {0.15f*cap_scale}
Cw_tian tian vss {0.15f*cap_scale}
Cw_slp slp vss {0.15f*cap_scale}
Cw_sln sln vss {0.15f*cap_scale}
Cw_pidp pidp vss {0.15f*cap_scale}
Cw_pidn pidn vss {0.15f*cap_scale}
Cw_piep piep vss {0.15f*cap_scale}
Cw_pien pien vss {0.15f*cap_scale}
Cw_clk_d clk_d vss {0.15f*cap_scale}
Cw_clk_db clk_db vss {0.15f*cap_scale}
Cw_clk_e clk_e vss {0.15f*cap_scale}
Cw_clk_eb clk_eb vss {0.15f*cap_scale}
Cw_sd0 sd0 vss {0.15f*cap_scale}
Cw_sd1 sd1 vss {0.15f*cap_scale}
Cw_se0 se0 vss {0.15f*cap_scale}
Cw_se1 se1 vss {0.15f*cap_scale}
Cw_sd0b sd0b vss {0.15f*cap_scale}
Cw_sd1b sd1b vss {0.15f*cap_scale}
Cw_se0b se0b vss {0.15f*cap_scale}
Cw_se1b se1b vss {0.15f*cap_scale}
Cw_ck4 ck4 vss {0.15f*cap_scale}
Cw_ck4b ck4b vss {0.15f*cap_scale}

Cw_lainp lainp vss {0.15f*cap_scale}
Cw_lainn lainn vss {0.15f*cap_scale}
Cw_lap lap vss {0.15f*cap_scale}
Cw_lan lan vss {0.15f*cap_scale}
Cw_ckd ckd vss {0.15f*cap_scale}
Cw_ckdb ckdb vss {0.15f*cap_scale}
Cw_cke cke vss {0.15f*cap_scale}
Cw_ckeb ckeb vss {0.15f*cap_scale}
Cw_div_ck2 div_ck2 vss {0.15f*cap_scale}
Cw_div_ck2b div_ck2b vss {0.15f*cap_scale}
Cw_dd0_q3 dd0_q3 vss {0.15f*cap_scale}
Cw_dd0_q2 dd0_q2 vss {0.15f*cap_scale}
Cw_dd0_q1 dd0_q1 vss {0.15f*cap_scale}
Cw_dd0_q0 dd0_q0 vss {0.15f*cap_scale}
Cw_dd1_q3 dd1_q3 vss {0.15f*cap_scale}
Cw_dd1_q2 dd1_q2 vss {0.15f*cap_scale}
Cw_dd1_q1 dd1_q1 vss {0.15f*cap_scale}
Cw_dd1_q0 dd1_q0 vss {0.15f*cap_scale}
Cw_de0_q3 de0_q3 vss {0.15f*cap_scale}
Cw_de0_q2 de0_q2 vss {0.15f*cap_scale}
Cw_de0_q1 de0_q1 vss {0.15f*cap_scale}
Cw_de0_q0 de0_q0 vss {0.15f*cap_scale}
Cw_de1_q3 de1_q3 vss {0.15f*cap_scale}
Cw_de1_q2 de1_q2 vss {0.15f*cap_scale}
Cw_de1_q1 de1_q1 vss {0.15f*cap_scale}
Cw_de1_q0 de1_q0 vss {0.15f*cap_scale}
.ends
