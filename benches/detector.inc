.subckt detector pat inp inn

* term poles
.param f_drift=25g f_substrate=0.3g f_well=1.5g
* double pole, fitted for 4.0 dB of loss at 8 GHz in the difference
.param f_double=15.3267g

* term weights per unit pat
.param a_drift=100u a_substrate=60u a_well=22u
* shielded fractions, leaving 120 uA in the difference
.param k_substrate=0.85 k_well=0.5

* first-order terms, 1 V per unit pat
Gdrift 0 drift pat 0 1m
Rdrift drift 0 1k
Cdrift drift 0 {1/(2*3.14159265*f_drift*1k)}
Gsubstrate 0 substrate pat 0 1m
Rsubstrate substrate 0 1k
Csubstrate substrate 0 {1/(2*3.14159265*f_substrate*1k)}
Gwell 0 well pat 0 1m
Rwell well 0 1k
Cwell well 0 {1/(2*3.14159265*f_well*1k)}

* strip sums, 1 V per mA
Gsum_lit_drift 0 sum_lit drift 0 {a_drift}
Gsum_lit_substrate 0 sum_lit substrate 0 {a_substrate}
Gsum_lit_well 0 sum_lit well 0 {a_well}
Rsum_lit sum_lit 0 1k
Gsum_dark_substrate 0 sum_dark substrate 0 {k_substrate*a_substrate}
Gsum_dark_well 0 sum_dark well 0 {k_well*a_well}
Rsum_dark sum_dark 0 1k

* double pole of each strip
Gpole1_lit 0 pole1_lit sum_lit 0 1m
Rpole1_lit pole1_lit 0 1k
Cpole1_lit pole1_lit 0 {1/(2*3.14159265*f_double*1k)}
Gpole2_lit 0 pole2_lit pole1_lit 0 1m
Rpole2_lit pole2_lit 0 1k
Cpole2_lit pole2_lit 0 {1/(2*3.14159265*f_double*1k)}
Gpole1_dark 0 pole1_dark sum_dark 0 1m
Rpole1_dark pole1_dark 0 1k
Cpole1_dark pole1_dark 0 {1/(2*3.14159265*f_double*1k)}
Gpole2_dark 0 pole2_dark pole1_dark 0 1m
Rpole2_dark pole2_dark 0 1k
Cpole2_dark pole2_dark 0 {1/(2*3.14159265*f_double*1k)}

* strips sink their photocurrent from the pads, so light lowers inp
Glit inp 0 pole2_lit 0 1m
Rlit inp 0 10k
Clit inp 0 250f
Gdark inn 0 pole2_dark 0 1m
Rdark inn 0 10k
Cdark inn 0 250f

.ends

.subckt pads inp inn
Cpad_p inp 0 {150f*cap_scale}
Cpad_n inn 0 {150f*cap_scale}
.ends
