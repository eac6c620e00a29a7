.subckt pair inp inn outp outn tail vss
Nleft outn inp tail vss nmos_lvt nfin=1
Nright outp inn tail vss nmos_lvt nfin=4 $ wider side
Rload outp outn {1k*res_scale}
.ends

.subckt stage inp inn outp outn vbn vss
Ntail tail vbn vss vss nmos_lvt nfin=16
Xfirst inp inn midp midn tail vss pair
Xsecond midp midn outp outn tail vss pair
+ 
Cmid midp midn {1f*cap_scale}
.ends
