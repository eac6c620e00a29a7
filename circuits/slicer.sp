.subckt slicer inp inn clk trim5 trim4 trim3 trim2 trim1 trim0 q qb vdd vss

* clocked tail
Ntail tail clk vss vss nmos_lvt nfin=16

* input pair
Ninp midb inp tail vss nmos_lvt nfin=12
Ninn mid inn tail vss nmos_lvt nfin=12

* regenerative latch
Nlatchb outb out midb vss nmos_lvt nfin=10
Nlatch out outb mid vss nmos_lvt nfin=10
Nplatchb outb out vdd vdd pmos_lvt nfin=4
Nplatch out outb vdd vdd pmos_lvt nfin=4

* precharge
Npout out clk vdd vdd pmos_lvt nfin=2
Npoutb outb clk vdd vdd pmos_lvt nfin=2
Npmid mid clk vdd vdd pmos_lvt nfin=2
Npmidb midb clk vdd vdd pmos_lvt nfin=2

* nand sr latch
Npset q outb vdd vdd pmos_lvt nfin=4
Npholdq q qb vdd vdd pmos_lvt nfin=4
Nholdq q qb setstack vss nmos_lvt nfin=6
Nset setstack outb vss vss nmos_lvt nfin=6
Npreset qb out vdd vdd pmos_lvt nfin=4
Npholdqb qb q vdd vdd pmos_lvt nfin=4
Nholdqb qb q resetstack vss nmos_lvt nfin=6
Nreset resetstack out vss vss nmos_lvt nfin=6

* trim bias
Nreference vtrim vdd vss vss nmos_lvt nfin=1
Npbias vtrim vtrim vdd vdd pmos_lvt nfin=64
Ctrim vtrim vss {50f*cap_scale}

* trim sign
Npsign signb trim5 vdd vdd pmos_lvt nfin=1
Nsign signb trim5 vss vss nmos_lvt nfin=1

* trim current cells
Npnandpos0 enbpos0 trim0 vdd vdd pmos_lvt nfin=1
Npsignpos0 enbpos0 signb vdd vdd pmos_lvt nfin=1
Nnandpos0 enbpos0 trim0 stackpos0 vss nmos_lvt nfin=1
Nsignpos0 stackpos0 signb vss vss nmos_lvt nfin=1
Npenpos0 enpos0 enbpos0 vdd vdd pmos_lvt nfin=1
Nenpos0 enpos0 enbpos0 vss vss nmos_lvt nfin=1
Nppasspos0 gatepos0 enbpos0 vtrim vdd pmos_lvt nfin=1
Nppullpos0 gatepos0 enpos0 vdd vdd pmos_lvt nfin=1
Npcellpos0 midb gatepos0 vdd vdd pmos_lvt nfin=1
Npnandneg0 enbneg0 trim0 vdd vdd pmos_lvt nfin=1
Npsignneg0 enbneg0 trim5 vdd vdd pmos_lvt nfin=1
Nnandneg0 enbneg0 trim0 stackneg0 vss nmos_lvt nfin=1
Nsignneg0 stackneg0 trim5 vss vss nmos_lvt nfin=1
Npenneg0 enneg0 enbneg0 vdd vdd pmos_lvt nfin=1
Nenneg0 enneg0 enbneg0 vss vss nmos_lvt nfin=1
Nppassneg0 gateneg0 enbneg0 vtrim vdd pmos_lvt nfin=1
Nppullneg0 gateneg0 enneg0 vdd vdd pmos_lvt nfin=1
Npcellneg0 mid gateneg0 vdd vdd pmos_lvt nfin=1

Npnandpos1 enbpos1 trim1 vdd vdd pmos_lvt nfin=1
Npsignpos1 enbpos1 signb vdd vdd pmos_lvt nfin=1
Nnandpos1 enbpos1 trim1 stackpos1 vss nmos_lvt nfin=1
Nsignpos1 stackpos1 signb vss vss nmos_lvt nfin=1
Npenpos1 enpos1 enbpos1 vdd vdd pmos_lvt nfin=1
Nenpos1 enpos1 enbpos1 vss vss nmos_lvt nfin=1
Nppasspos1 gatepos1 enbpos1 vtrim vdd pmos_lvt nfin=2
Nppullpos1 gatepos1 enpos1 vdd vdd pmos_lvt nfin=1
Npcellpos1 midb gatepos1 vdd vdd pmos_lvt nfin=2
Npnandneg1 enbneg1 trim1 vdd vdd pmos_lvt nfin=1
Npsignneg1 enbneg1 trim5 vdd vdd pmos_lvt nfin=1
Nnandneg1 enbneg1 trim1 stackneg1 vss nmos_lvt nfin=1
Nsignneg1 stackneg1 trim5 vss vss nmos_lvt nfin=1
Npenneg1 enneg1 enbneg1 vdd vdd pmos_lvt nfin=1
Nenneg1 enneg1 enbneg1 vss vss nmos_lvt nfin=1
Nppassneg1 gateneg1 enbneg1 vtrim vdd pmos_lvt nfin=2
Nppullneg1 gateneg1 enneg1 vdd vdd pmos_lvt nfin=1
Npcellneg1 mid gateneg1 vdd vdd pmos_lvt nfin=2

Npnandpos2 enbpos2 trim2 vdd vdd pmos_lvt nfin=1
Npsignpos2 enbpos2 signb vdd vdd pmos_lvt nfin=1
Nnandpos2 enbpos2 trim2 stackpos2 vss nmos_lvt nfin=1
Nsignpos2 stackpos2 signb vss vss nmos_lvt nfin=1
Npenpos2 enpos2 enbpos2 vdd vdd pmos_lvt nfin=1
Nenpos2 enpos2 enbpos2 vss vss nmos_lvt nfin=1
Nppasspos2 gatepos2 enbpos2 vtrim vdd pmos_lvt nfin=4
Nppullpos2 gatepos2 enpos2 vdd vdd pmos_lvt nfin=2
Npcellpos2 midb gatepos2 vdd vdd pmos_lvt nfin=4
Npnandneg2 enbneg2 trim2 vdd vdd pmos_lvt nfin=1
Npsignneg2 enbneg2 trim5 vdd vdd pmos_lvt nfin=1
Nnandneg2 enbneg2 trim2 stackneg2 vss nmos_lvt nfin=1
Nsignneg2 stackneg2 trim5 vss vss nmos_lvt nfin=1
Npenneg2 enneg2 enbneg2 vdd vdd pmos_lvt nfin=1
Nenneg2 enneg2 enbneg2 vss vss nmos_lvt nfin=1
Nppassneg2 gateneg2 enbneg2 vtrim vdd pmos_lvt nfin=4
Nppullneg2 gateneg2 enneg2 vdd vdd pmos_lvt nfin=2
Npcellneg2 mid gateneg2 vdd vdd pmos_lvt nfin=4

Npnandpos3 enbpos3 trim3 vdd vdd pmos_lvt nfin=1
Npsignpos3 enbpos3 signb vdd vdd pmos_lvt nfin=1
Nnandpos3 enbpos3 trim3 stackpos3 vss nmos_lvt nfin=1
Nsignpos3 stackpos3 signb vss vss nmos_lvt nfin=1
Npenpos3 enpos3 enbpos3 vdd vdd pmos_lvt nfin=1
Nenpos3 enpos3 enbpos3 vss vss nmos_lvt nfin=1
Nppasspos3 gatepos3 enbpos3 vtrim vdd pmos_lvt nfin=8
Nppullpos3 gatepos3 enpos3 vdd vdd pmos_lvt nfin=4
Npcellpos3 midb gatepos3 vdd vdd pmos_lvt nfin=8
Npnandneg3 enbneg3 trim3 vdd vdd pmos_lvt nfin=1
Npsignneg3 enbneg3 trim5 vdd vdd pmos_lvt nfin=1
Nnandneg3 enbneg3 trim3 stackneg3 vss nmos_lvt nfin=1
Nsignneg3 stackneg3 trim5 vss vss nmos_lvt nfin=1
Npenneg3 enneg3 enbneg3 vdd vdd pmos_lvt nfin=1
Nenneg3 enneg3 enbneg3 vss vss nmos_lvt nfin=1
Nppassneg3 gateneg3 enbneg3 vtrim vdd pmos_lvt nfin=8
Nppullneg3 gateneg3 enneg3 vdd vdd pmos_lvt nfin=4
Npcellneg3 mid gateneg3 vdd vdd pmos_lvt nfin=8

Npnandpos4 enbpos4 trim4 vdd vdd pmos_lvt nfin=1
Npsignpos4 enbpos4 signb vdd vdd pmos_lvt nfin=1
Nnandpos4 enbpos4 trim4 stackpos4 vss nmos_lvt nfin=1
Nsignpos4 stackpos4 signb vss vss nmos_lvt nfin=1
Npenpos4 enpos4 enbpos4 vdd vdd pmos_lvt nfin=1
Nenpos4 enpos4 enbpos4 vss vss nmos_lvt nfin=1
Nppasspos4 gatepos4 enbpos4 vtrim vdd pmos_lvt nfin=16
Nppullpos4 gatepos4 enpos4 vdd vdd pmos_lvt nfin=8
Npcellpos4 midb gatepos4 vdd vdd pmos_lvt nfin=16
Npnandneg4 enbneg4 trim4 vdd vdd pmos_lvt nfin=1
Npsignneg4 enbneg4 trim5 vdd vdd pmos_lvt nfin=1
Nnandneg4 enbneg4 trim4 stackneg4 vss nmos_lvt nfin=1
Nsignneg4 stackneg4 trim5 vss vss nmos_lvt nfin=1
Npenneg4 enneg4 enbneg4 vdd vdd pmos_lvt nfin=1
Nenneg4 enneg4 enbneg4 vss vss nmos_lvt nfin=1
Nppassneg4 gateneg4 enbneg4 vtrim vdd pmos_lvt nfin=16
Nppullneg4 gateneg4 enneg4 vdd vdd pmos_lvt nfin=8
Npcellneg4 mid gateneg4 vdd vdd pmos_lvt nfin=16

* wire loads
Cw_tail tail vss {0.15f*cap_scale}
Cw_mid mid vss {0.15f*cap_scale}
Cw_midb midb vss {0.15f*cap_scale}
Cw_out out vss {0.15f*cap_scale}
Cw_outb outb vss {0.15f*cap_scale}
Cw_setstack setstack vss {0.15f*cap_scale}
Cw_resetstack resetstack vss {0.15f*cap_scale}
Cw_vtrim vtrim vss {0.15f*cap_scale}
Cw_signb signb vss {0.15f*cap_scale}
Cw_enbpos0 enbpos0 vss {0.15f*cap_scale}
Cw_enpos0 enpos0 vss {0.15f*cap_scale}
Cw_stackpos0 stackpos0 vss {0.15f*cap_scale}
Cw_gatepos0 gatepos0 vss {0.15f*cap_scale}
Cw_enbneg0 enbneg0 vss {0.15f*cap_scale}
Cw_enneg0 enneg0 vss {0.15f*cap_scale}
Cw_stackneg0 stackneg0 vss {0.15f*cap_scale}
Cw_gateneg0 gateneg0 vss {0.15f*cap_scale}
Cw_enbpos1 enbpos1 vss {0.15f*cap_scale}
Cw_enpos1 enpos1 vss {0.15f*cap_scale}
Cw_stackpos1 stackpos1 vss {0.15f*cap_scale}
Cw_gatepos1 gatepos1 vss {0.15f*cap_scale}
Cw_enbneg1 enbneg1 vss {0.15f*cap_scale}
Cw_enneg1 enneg1 vss {0.15f*cap_scale}
Cw_stackneg1 stackneg1 vss {0.15f*cap_scale}
Cw_gateneg1 gateneg1 vss {0.15f*cap_scale}
Cw_enbpos2 enbpos2 vss {0.15f*cap_scale}
Cw_enpos2 enpos2 vss {0.15f*cap_scale}
Cw_stackpos2 stackpos2 vss {0.15f*cap_scale}
Cw_gatepos2 gatepos2 vss {0.15f*cap_scale}
Cw_enbneg2 enbneg2 vss {0.15f*cap_scale}
Cw_enneg2 enneg2 vss {0.15f*cap_scale}
Cw_stackneg2 stackneg2 vss {0.15f*cap_scale}
Cw_gateneg2 gateneg2 vss {0.15f*cap_scale}
Cw_enbpos3 enbpos3 vss {0.15f*cap_scale}
Cw_enpos3 enpos3 vss {0.15f*cap_scale}
Cw_stackpos3 stackpos3 vss {0.15f*cap_scale}
Cw_gatepos3 gatepos3 vss {0.15f*cap_scale}
Cw_enbneg3 enbneg3 vss {0.15f*cap_scale}
Cw_enneg3 enneg3 vss {0.15f*cap_scale}
Cw_stackneg3 stackneg3 vss {0.15f*cap_scale}
Cw_gateneg3 gateneg3 vss {0.15f*cap_scale}
Cw_enbpos4 enbpos4 vss {0.15f*cap_scale}
Cw_enpos4 enpos4 vss {0.15f*cap_scale}
Cw_stackpos4 stackpos4 vss {0.15f*cap_scale}
Cw_gatepos4 gatepos4 vss {0.15f*cap_scale}
Cw_enbneg4 enbneg4 vss {0.15f*cap_scale}
Cw_enneg4 enneg4 vss {0.15f*cap_scale}
Cw_stackneg4 stackneg4 vss {0.15f*cap_scale}
Cw_gateneg4 gateneg4 vss {0.15f*cap_scale}

.ends
