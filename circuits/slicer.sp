.subckt slicer inp inn clk trim5 trim4 trim3 trim2 trim1 trim0 q qb vdd vss

* clocked tail
Ntail tail clk vss vss nmos_lvt nfin=16 $ pulls the tail down within the clock edge

* input pair
Ninp midb inp tail vss nmos_lvt nfin=12 $ 4.3 mV sigma a device
Ninn mid inn tail vss nmos_lvt nfin=12 $ 4.3 mV sigma a device

* regenerative latch
Nlatchb outb out midb vss nmos_lvt nfin=10 $ 0.8 of its offset reaches the input
Nlatch out outb mid vss nmos_lvt nfin=10 $ 0.8 of its offset reaches the input
Nplatchb outb out vdd vdd pmos_lvt nfin=4 $ restores the winning side
Nplatch out outb vdd vdd pmos_lvt nfin=4 $ restores the winning side

* precharge
Npout out clk vdd vdd pmos_lvt nfin=2 $ resets within half a period at ss
Npoutb outb clk vdd vdd pmos_lvt nfin=2 $ resets within half a period at ss
Npmid mid clk vdd vdd pmos_lvt nfin=2 $ resets within half a period at ss
Npmidb midb clk vdd vdd pmos_lvt nfin=2 $ resets within half a period at ss

* nand sr latch
Npset q outb vdd vdd pmos_lvt nfin=4 $ drives the retiming flop
Npholdq q qb vdd vdd pmos_lvt nfin=4 $ matches the set device
Nholdq q qb setstack vss nmos_lvt nfin=6 $ stack of two
Nset setstack outb vss vss nmos_lvt nfin=6 $ stack of two
Npreset qb out vdd vdd pmos_lvt nfin=4 $ drives the retiming flop
Npholdqb qb q vdd vdd pmos_lvt nfin=4 $ matches the reset device
Nholdqb qb q resetstack vss nmos_lvt nfin=6 $ stack of two
Nreset resetstack out vss vss nmos_lvt nfin=6 $ stack of two

* trim bias
Nreference vtrim vdd vss vss nmos_lvt nfin=1 $ about 35 uA reference
Npbias vtrim vtrim vdd vdd pmos_lvt nfin=40 $ sets the step near 1.5 mV
Ctrim vtrim vss {50f*cap_scale} $ holds vtrim against gate kicks

* trim sign
Npsign signb trim5 vdd vdd pmos_lvt nfin=1 $ static logic
Nsign signb trim5 vss vss nmos_lvt nfin=1 $ static logic

* trim current cells
* a positive code sources current into midb and raises the threshold
Npnandpos0 enbpos0 trim0 vdd vdd pmos_lvt nfin=1 $ static logic
Npsignpos0 enbpos0 signb vdd vdd pmos_lvt nfin=1 $ static logic
Nnandpos0 enbpos0 trim0 stackpos0 vss nmos_lvt nfin=1 $ static logic
Nsignpos0 stackpos0 signb vss vss nmos_lvt nfin=1 $ static logic
Npstackpos0 stackpos0 signb vdd vdd pmos_lvt nfin=1 $ holds the stack node while the sign device is off
Npenpos0 enpos0 enbpos0 vdd vdd pmos_lvt nfin=1 $ static logic
Nenpos0 enpos0 enbpos0 vss vss nmos_lvt nfin=1 $ static logic
Nppasspos0 gatepos0 enbpos0 vtrim vdd pmos_lvt nfin=1 $ matched to the cell gate
Nppullpos0 gatepos0 enpos0 vdd vdd pmos_lvt nfin=1 $ holds the cell off
Npcellpos0 midb gatepos0 vdd vdd pmos_lvt nfin=1 $ binary weight
Npnandneg0 enbneg0 trim0 vdd vdd pmos_lvt nfin=1 $ static logic
Npsignneg0 enbneg0 trim5 vdd vdd pmos_lvt nfin=1 $ static logic
Nnandneg0 enbneg0 trim0 stackneg0 vss nmos_lvt nfin=1 $ static logic
Nsignneg0 stackneg0 trim5 vss vss nmos_lvt nfin=1 $ static logic
Npstackneg0 stackneg0 trim5 vdd vdd pmos_lvt nfin=1 $ holds the stack node while the sign device is off
Npenneg0 enneg0 enbneg0 vdd vdd pmos_lvt nfin=1 $ static logic
Nenneg0 enneg0 enbneg0 vss vss nmos_lvt nfin=1 $ static logic
Nppassneg0 gateneg0 enbneg0 vtrim vdd pmos_lvt nfin=1 $ matched to the cell gate
Nppullneg0 gateneg0 enneg0 vdd vdd pmos_lvt nfin=1 $ holds the cell off
Npcellneg0 mid gateneg0 vdd vdd pmos_lvt nfin=1 $ binary weight

Npnandpos1 enbpos1 trim1 vdd vdd pmos_lvt nfin=1 $ static logic
Npsignpos1 enbpos1 signb vdd vdd pmos_lvt nfin=1 $ static logic
Nnandpos1 enbpos1 trim1 stackpos1 vss nmos_lvt nfin=1 $ static logic
Nsignpos1 stackpos1 signb vss vss nmos_lvt nfin=1 $ static logic
Npstackpos1 stackpos1 signb vdd vdd pmos_lvt nfin=1 $ holds the stack node while the sign device is off
Npenpos1 enpos1 enbpos1 vdd vdd pmos_lvt nfin=1 $ static logic
Nenpos1 enpos1 enbpos1 vss vss nmos_lvt nfin=1 $ static logic
Nppasspos1 gatepos1 enbpos1 vtrim vdd pmos_lvt nfin=2 $ matched to the cell gate
Nppullpos1 gatepos1 enpos1 vdd vdd pmos_lvt nfin=1 $ holds the cell off
Npcellpos1 midb gatepos1 vdd vdd pmos_lvt nfin=2 $ binary weight
Npnandneg1 enbneg1 trim1 vdd vdd pmos_lvt nfin=1 $ static logic
Npsignneg1 enbneg1 trim5 vdd vdd pmos_lvt nfin=1 $ static logic
Nnandneg1 enbneg1 trim1 stackneg1 vss nmos_lvt nfin=1 $ static logic
Nsignneg1 stackneg1 trim5 vss vss nmos_lvt nfin=1 $ static logic
Npstackneg1 stackneg1 trim5 vdd vdd pmos_lvt nfin=1 $ holds the stack node while the sign device is off
Npenneg1 enneg1 enbneg1 vdd vdd pmos_lvt nfin=1 $ static logic
Nenneg1 enneg1 enbneg1 vss vss nmos_lvt nfin=1 $ static logic
Nppassneg1 gateneg1 enbneg1 vtrim vdd pmos_lvt nfin=2 $ matched to the cell gate
Nppullneg1 gateneg1 enneg1 vdd vdd pmos_lvt nfin=1 $ holds the cell off
Npcellneg1 mid gateneg1 vdd vdd pmos_lvt nfin=2 $ binary weight

Npnandpos2 enbpos2 trim2 vdd vdd pmos_lvt nfin=1 $ static logic
Npsignpos2 enbpos2 signb vdd vdd pmos_lvt nfin=1 $ static logic
Nnandpos2 enbpos2 trim2 stackpos2 vss nmos_lvt nfin=1 $ static logic
Nsignpos2 stackpos2 signb vss vss nmos_lvt nfin=1 $ static logic
Npstackpos2 stackpos2 signb vdd vdd pmos_lvt nfin=1 $ holds the stack node while the sign device is off
Npenpos2 enpos2 enbpos2 vdd vdd pmos_lvt nfin=1 $ static logic
Nenpos2 enpos2 enbpos2 vss vss nmos_lvt nfin=1 $ static logic
Nppasspos2 gatepos2 enbpos2 vtrim vdd pmos_lvt nfin=4 $ matched to the cell gate
Nppullpos2 gatepos2 enpos2 vdd vdd pmos_lvt nfin=2 $ holds the cell off
Npcellpos2 midb gatepos2 vdd vdd pmos_lvt nfin=4 $ binary weight
Npnandneg2 enbneg2 trim2 vdd vdd pmos_lvt nfin=1 $ static logic
Npsignneg2 enbneg2 trim5 vdd vdd pmos_lvt nfin=1 $ static logic
Nnandneg2 enbneg2 trim2 stackneg2 vss nmos_lvt nfin=1 $ static logic
Nsignneg2 stackneg2 trim5 vss vss nmos_lvt nfin=1 $ static logic
Npstackneg2 stackneg2 trim5 vdd vdd pmos_lvt nfin=1 $ holds the stack node while the sign device is off
Npenneg2 enneg2 enbneg2 vdd vdd pmos_lvt nfin=1 $ static logic
Nenneg2 enneg2 enbneg2 vss vss nmos_lvt nfin=1 $ static logic
Nppassneg2 gateneg2 enbneg2 vtrim vdd pmos_lvt nfin=4 $ matched to the cell gate
Nppullneg2 gateneg2 enneg2 vdd vdd pmos_lvt nfin=2 $ holds the cell off
Npcellneg2 mid gateneg2 vdd vdd pmos_lvt nfin=4 $ binary weight

Npnandpos3 enbpos3 trim3 vdd vdd pmos_lvt nfin=1 $ static logic
Npsignpos3 enbpos3 signb vdd vdd pmos_lvt nfin=1 $ static logic
Nnandpos3 enbpos3 trim3 stackpos3 vss nmos_lvt nfin=1 $ static logic
Nsignpos3 stackpos3 signb vss vss nmos_lvt nfin=1 $ static logic
Npstackpos3 stackpos3 signb vdd vdd pmos_lvt nfin=1 $ holds the stack node while the sign device is off
Npenpos3 enpos3 enbpos3 vdd vdd pmos_lvt nfin=1 $ static logic
Nenpos3 enpos3 enbpos3 vss vss nmos_lvt nfin=1 $ static logic
Nppasspos3 gatepos3 enbpos3 vtrim vdd pmos_lvt nfin=8 $ matched to the cell gate
Nppullpos3 gatepos3 enpos3 vdd vdd pmos_lvt nfin=4 $ holds the cell off
Npcellpos3 midb gatepos3 vdd vdd pmos_lvt nfin=8 $ binary weight
Npnandneg3 enbneg3 trim3 vdd vdd pmos_lvt nfin=1 $ static logic
Npsignneg3 enbneg3 trim5 vdd vdd pmos_lvt nfin=1 $ static logic
Nnandneg3 enbneg3 trim3 stackneg3 vss nmos_lvt nfin=1 $ static logic
Nsignneg3 stackneg3 trim5 vss vss nmos_lvt nfin=1 $ static logic
Npstackneg3 stackneg3 trim5 vdd vdd pmos_lvt nfin=1 $ holds the stack node while the sign device is off
Npenneg3 enneg3 enbneg3 vdd vdd pmos_lvt nfin=1 $ static logic
Nenneg3 enneg3 enbneg3 vss vss nmos_lvt nfin=1 $ static logic
Nppassneg3 gateneg3 enbneg3 vtrim vdd pmos_lvt nfin=8 $ matched to the cell gate
Nppullneg3 gateneg3 enneg3 vdd vdd pmos_lvt nfin=4 $ holds the cell off
Npcellneg3 mid gateneg3 vdd vdd pmos_lvt nfin=8 $ binary weight

Npnandpos4 enbpos4 trim4 vdd vdd pmos_lvt nfin=1 $ static logic
Npsignpos4 enbpos4 signb vdd vdd pmos_lvt nfin=1 $ static logic
Nnandpos4 enbpos4 trim4 stackpos4 vss nmos_lvt nfin=1 $ static logic
Nsignpos4 stackpos4 signb vss vss nmos_lvt nfin=1 $ static logic
Npstackpos4 stackpos4 signb vdd vdd pmos_lvt nfin=1 $ holds the stack node while the sign device is off
Npenpos4 enpos4 enbpos4 vdd vdd pmos_lvt nfin=1 $ static logic
Nenpos4 enpos4 enbpos4 vss vss nmos_lvt nfin=1 $ static logic
Nppasspos4 gatepos4 enbpos4 vtrim vdd pmos_lvt nfin=16 $ matched to the cell gate
Nppullpos4 gatepos4 enpos4 vdd vdd pmos_lvt nfin=8 $ holds the cell off
Npcellpos4 midb gatepos4 vdd vdd pmos_lvt nfin=16 $ binary weight
Npnandneg4 enbneg4 trim4 vdd vdd pmos_lvt nfin=1 $ static logic
Npsignneg4 enbneg4 trim5 vdd vdd pmos_lvt nfin=1 $ static logic
Nnandneg4 enbneg4 trim4 stackneg4 vss nmos_lvt nfin=1 $ static logic
Nsignneg4 stackneg4 trim5 vss vss nmos_lvt nfin=1 $ static logic
Npstackneg4 stackneg4 trim5 vdd vdd pmos_lvt nfin=1 $ holds the stack node while the sign device is off
Npenneg4 enneg4 enbneg4 vdd vdd pmos_lvt nfin=1 $ static logic
Nenneg4 enneg4 enbneg4 vss vss nmos_lvt nfin=1 $ static logic
Nppassneg4 gateneg4 enbneg4 vtrim vdd pmos_lvt nfin=16 $ matched to the cell gate
Nppullneg4 gateneg4 enneg4 vdd vdd pmos_lvt nfin=8 $ holds the cell off
Npcellneg4 mid gateneg4 vdd vdd pmos_lvt nfin=16 $ binary weight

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
