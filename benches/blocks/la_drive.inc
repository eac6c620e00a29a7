* la alone, driven by the source difference about the tia's output common mode through
* 100 Ohm a side, as in the offset loop deck, and the route to the slicers on slp and sln
Bp drive_p 0 v = {tia_common} + v(difference)/2
Bn drive_n 0 v = {tia_common} - v(difference)/2
Rp drive_p lainp 100
Rn drive_n lainn 100
Xla lainp lainn lap lan cal_en vbn_la vbs_la vdd 0 la
Xr_slp lap slp 0 route path=2
Xr_sln lan sln 0 route path=2
Vcal ccal 0 0
Rcal ccal cal_en 1k
