* two levels, a continued instance line and a parameter on an instance
.subckt leaf a b vdd vss
Nn a b vss vss nmos_lvt nfin=1
Np a b vdd vdd pmos_lvt nfin=1
Cw_a a vss {0.15f*cap_scale}
.ends

.subckt pair a b c vdd vss
Xfirst a b vdd vss leaf
Xsecond b c
+ vdd vss leaf
Nextra c a vss vss nmos_lvt nfin=2 $ Xnot an instance
.ends

.subckt top a c vdd vss
Xpair0 a mid c vdd vss pair
Xpair1 c mid a vdd vss pair scale=1
Xleaf a c vdd vss leaf
.ends
