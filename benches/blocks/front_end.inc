* detector on the source pat, pads, tia, and la with cal_en low through 1 kOhm
.include $ROOT/benches/detector.inc
Xdet pat inp inn detector
Xpad inp inn pads
Xtia inp inn tiap tian vbn_tia vdd 0 tia
Xla tiap tian slp sln cal_en vbn_la vbs_la vdd 0 la
Vcal ccal 0 0
Rcal ccal cal_en 1k
