* detector on the source pat, pads, tia, and la with cal_en low through 1 kOhm, with the
* lane top's routes from the tia to the la and from the la to the slicers on slp and sln
.include $ROOT/benches/detector.inc
Xdet pat inp inn detector
Xpad inp inn pads
Xtia inp inn tiap tian vbn_tia vdd 0 tia
Xr_tiap tiap lainp 0 route path=1
Xr_tian tian lainn 0 route path=1
Xla lainp lainn lap lan cal_en vbn_la vbs_la vdd 0 la
Xr_slp lap slp 0 route path=2
Xr_sln lan sln 0 route path=2
Vcal ccal 0 0
Rcal ccal cal_en 1k
