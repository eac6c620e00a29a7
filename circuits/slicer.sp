.subckt slicer inp inn clk trim5 trim4 trim3 trim2 trim1 trim0 q qb vbs vdd vss

* clocked tail
Ntail tail clk vss vss nmos_lvt nfin=16 $ pulls the tail down within the clock edge

* input pair
Ninp midb inp tail vss nmos_lvt nfin=12 $ 4.3 mV sigma a device
Ninn mid inn tail vss nmos_lvt nfin=12 $ 4.3 mV sigma a device

* kickback neutralisation
* Each device has its gate on one input and its drain and source on the other side's
* integrating node, so its capacitance cancels the input device's gate-drain kick.
Nneutp mid inp mid vss nmos_lvt nfin=6 $ half the pair, as its overlap counts twice
Nneutn midb inn midb vss nmos_lvt nfin=6 $ half the pair, as its overlap counts twice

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

* trim reference
Nreference vtrim vbs vss vss nmos_lvt nfin=2 $ 20 uA from the constant-swing line, which holds the trim range within 2% over the corners
Npbias vtrim vtrim vdd vdd pmos_lvt nfin=23 $ 0.87 uA a fin at tt, a mean step of 1.3 mV
Ctrim vtrim vss {50f*cap_scale} $ holds vtrim against gate kicks

* trim sign lines
* Each side's cell gates take vtrim from their own line, which sits at vdd while the
* other sign is set. Both lines are driven from trim5 alone, so the sign needs no
* inverter. Rpos draws 0.1 to 0.2 uA from vtrim at a positive code, under 1% of the
* reference.
Nppass_pos vpos trim5 vtrim vdd pmos_lvt nfin=4 $ passes vtrim at a positive code
Rpos vdd vpos {2meg*res_scale} $ holds vpos at vdd at a negative code against the pass's leakage
Npass_neg vneg trim5 vtrim vss nmos_lvt nfin=4 $ passes vtrim at a negative code, held within 0.7 mV of it at ss as the line draws no dc current
Nppull_neg vneg trim5 vdd vdd pmos_lvt nfin=2 $ holds vneg at vdd at a positive code
Cpos vpos vss {200f*cap_scale} $ holds the line against gate kicks
Cneg vneg vss {200f*cap_scale} $ holds the line against gate kicks

* trim current cells
* a positive code sources current into midb and raises the threshold
Npinv0 bitb0 trim0 vdd vdd pmos_lvt nfin=1 $ static logic
Ninv0 bitb0 trim0 vss vss nmos_lvt nfin=1 $ static logic
Nppasspos0 gatepos0 bitb0 vpos vdd pmos_lvt nfin=1 $ matched to the cell gate
Nppullpos0 gatepos0 trim0 vdd vdd pmos_lvt nfin=1 $ holds the cell off
Npcellpos0 midb gatepos0 vdd vdd pmos_lvt nfin=1 $ binary weight
Nppassneg0 gateneg0 bitb0 vneg vdd pmos_lvt nfin=1 $ matched to the cell gate
Nppullneg0 gateneg0 trim0 vdd vdd pmos_lvt nfin=1 $ holds the cell off
Npcellneg0 mid gateneg0 vdd vdd pmos_lvt nfin=1 $ binary weight

Npinv1 bitb1 trim1 vdd vdd pmos_lvt nfin=1 $ static logic
Ninv1 bitb1 trim1 vss vss nmos_lvt nfin=1 $ static logic
Nppasspos1 gatepos1 bitb1 vpos vdd pmos_lvt nfin=2 $ matched to the cell gate
Nppullpos1 gatepos1 trim1 vdd vdd pmos_lvt nfin=1 $ holds the cell off
Npcellpos1 midb gatepos1 vdd vdd pmos_lvt nfin=2 $ binary weight
Nppassneg1 gateneg1 bitb1 vneg vdd pmos_lvt nfin=2 $ matched to the cell gate
Nppullneg1 gateneg1 trim1 vdd vdd pmos_lvt nfin=1 $ holds the cell off
Npcellneg1 mid gateneg1 vdd vdd pmos_lvt nfin=2 $ binary weight

Npinv2 bitb2 trim2 vdd vdd pmos_lvt nfin=1 $ static logic
Ninv2 bitb2 trim2 vss vss nmos_lvt nfin=1 $ static logic
Nppasspos2 gatepos2 bitb2 vpos vdd pmos_lvt nfin=4 $ matched to the cell gate
Nppullpos2 gatepos2 trim2 vdd vdd pmos_lvt nfin=2 $ holds the cell off
Npcellpos2 midb gatepos2 vdd vdd pmos_lvt nfin=4 $ binary weight
Nppassneg2 gateneg2 bitb2 vneg vdd pmos_lvt nfin=4 $ matched to the cell gate
Nppullneg2 gateneg2 trim2 vdd vdd pmos_lvt nfin=2 $ holds the cell off
Npcellneg2 mid gateneg2 vdd vdd pmos_lvt nfin=4 $ binary weight

Npinv3 bitb3 trim3 vdd vdd pmos_lvt nfin=1 $ static logic
Ninv3 bitb3 trim3 vss vss nmos_lvt nfin=1 $ static logic
Nppasspos3 gatepos3 bitb3 vpos vdd pmos_lvt nfin=8 $ matched to the cell gate
Nppullpos3 gatepos3 trim3 vdd vdd pmos_lvt nfin=4 $ holds the cell off
Npcellpos3 midb gatepos3 vdd vdd pmos_lvt nfin=8 $ binary weight
Nppassneg3 gateneg3 bitb3 vneg vdd pmos_lvt nfin=8 $ matched to the cell gate
Nppullneg3 gateneg3 trim3 vdd vdd pmos_lvt nfin=4 $ holds the cell off
Npcellneg3 mid gateneg3 vdd vdd pmos_lvt nfin=8 $ binary weight

Npinv4 bitb4 trim4 vdd vdd pmos_lvt nfin=1 $ static logic
Ninv4 bitb4 trim4 vss vss nmos_lvt nfin=1 $ static logic
Nppasspos4 gatepos4 bitb4 vpos vdd pmos_lvt nfin=16 $ matched to the cell gate
Nppullpos4 gatepos4 trim4 vdd vdd pmos_lvt nfin=8 $ holds the cell off
Npcellpos4 midb gatepos4 vdd vdd pmos_lvt nfin=16 $ binary weight
Nppassneg4 gateneg4 bitb4 vneg vdd pmos_lvt nfin=16 $ matched to the cell gate
Nppullneg4 gateneg4 trim4 vdd vdd pmos_lvt nfin=8 $ holds the cell off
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
Cw_vpos vpos vss {0.15f*cap_scale}
Cw_vneg vneg vss {0.15f*cap_scale}
Cw_bitb0 bitb0 vss {0.15f*cap_scale}
Cw_bitb1 bitb1 vss {0.15f*cap_scale}
Cw_bitb2 bitb2 vss {0.15f*cap_scale}
Cw_bitb3 bitb3 vss {0.15f*cap_scale}
Cw_bitb4 bitb4 vss {0.15f*cap_scale}
Cw_gatepos0 gatepos0 vss {0.15f*cap_scale}
Cw_gateneg0 gateneg0 vss {0.15f*cap_scale}
Cw_gatepos1 gatepos1 vss {0.15f*cap_scale}
Cw_gateneg1 gateneg1 vss {0.15f*cap_scale}
Cw_gatepos2 gatepos2 vss {0.15f*cap_scale}
Cw_gateneg2 gateneg2 vss {0.15f*cap_scale}
Cw_gatepos3 gatepos3 vss {0.15f*cap_scale}
Cw_gateneg3 gateneg3 vss {0.15f*cap_scale}
Cw_gatepos4 gatepos4 vss {0.15f*cap_scale}
Cw_gateneg4 gateneg4 vss {0.15f*cap_scale}

.ends
