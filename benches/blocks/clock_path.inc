* both interpolators and buffers on vdd_path, with a clkload copy on each buffer for
* the divider and retimer clock pins, each buffer's outputs through the lane top's routes
Xpid ip in qp qn
+ seld31 seld30 seld29 seld28 seld27 seld26 seld25 seld24 seld23 seld22 seld21 seld20 seld19 seld18 seld17 seld16 seld15 seld14 seld13 seld12 seld11 seld10 seld9 seld8 seld7 seld6 seld5 seld4 seld3 seld2 seld1 seld0
+ pidp pidn vbs_pi vdd_path 0 pi
Xpie ip in qp qn
+ sele31 sele30 sele29 sele28 sele27 sele26 sele25 sele24 sele23 sele22 sele21 sele20 sele19 sele18 sele17 sele16 sele15 sele14 sele13 sele12 sele11 sele10 sele9 sele8 sele7 sele6 sele5 sele4 sele3 sele2 sele1 sele0
+ piep pien vbs_pi vdd_path 0 pi
Xckd pidp pidn ckd ckdb vdd_path 0 clkbuf
Xcke piep pien cke ckeb vdd_path 0 clkbuf
Xr_clk_d ckd clk_d 0 route path=3
Xr_clk_db ckdb clk_db 0 route path=3
Xr_clk_e cke clk_e 0 route path=3
Xr_clk_eb ckeb clk_eb 0 route path=3
Xloadd clk_d clk_db vdd_path 0 clkload
Xloade clk_e clk_eb vdd_path 0 clkload
