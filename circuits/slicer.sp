.subckt slicer inp inn clk trim5 trim4 trim3 trim2 trim1 trim0 q qb vbn vdd vss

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
Nreference vtrim vbn vss vss nmos_lvt nfin=1 $ 10 uA from the constant-gm line
Npbias vtrim vtrim vdd vdd pmos_lvt nfin=30 $ sets the step near 1.5 mV
Ctrim vtrim vss {50f*cap_scale} $ holds vtrim against gate kicks

* trim sign rails
* The cells' sources sit on the sign rails, so no switch is in series with a cell and
* every node has a dc path. A cell set on the idle side sinks from its node while the
* node is high, which moves the threshold the same way as the active side.
Npsign signb trim5 vdd vdd pmos_lvt nfin=16 $ keeps the rail drop at full code small
Nsign signb trim5 vss vss nmos_lvt nfin=4 $ carries the idle side's sink
Npsource sign signb vdd vdd pmos_lvt nfin=16 $ keeps the rail drop at full code small
Nsource sign signb vss vss nmos_lvt nfin=4 $ carries the idle side's sink
Csignb signb vss {100f*cap_scale} $ holds the rail while the cells switch on
Csign sign vss {100f*cap_scale} $ holds the rail while the cells switch on

* trim current cells
* a positive code sources current into midb and raises the threshold
Npinv0 bitb0 trim0 vdd vdd pmos_lvt nfin=1 $ static logic
Ninv0 bitb0 trim0 vss vss nmos_lvt nfin=1 $ static logic
Nppass0 gate0 bitb0 vtrim vdd pmos_lvt nfin=1 $ matched to one cell
Nppull0 gate0 trim0 vdd vdd pmos_lvt nfin=1 $ holds both cells off
Npcellpos0 midb gate0 signb vdd pmos_lvt nfin=1 $ binary weight
Npcellneg0 mid gate0 sign vdd pmos_lvt nfin=1 $ binary weight

Npinv1 bitb1 trim1 vdd vdd pmos_lvt nfin=1 $ static logic
Ninv1 bitb1 trim1 vss vss nmos_lvt nfin=1 $ static logic
Nppass1 gate1 bitb1 vtrim vdd pmos_lvt nfin=2 $ matched to one cell
Nppull1 gate1 trim1 vdd vdd pmos_lvt nfin=1 $ holds both cells off
Npcellpos1 midb gate1 signb vdd pmos_lvt nfin=2 $ binary weight
Npcellneg1 mid gate1 sign vdd pmos_lvt nfin=2 $ binary weight

Npinv2 bitb2 trim2 vdd vdd pmos_lvt nfin=1 $ static logic
Ninv2 bitb2 trim2 vss vss nmos_lvt nfin=1 $ static logic
Nppass2 gate2 bitb2 vtrim vdd pmos_lvt nfin=4 $ matched to one cell
Nppull2 gate2 trim2 vdd vdd pmos_lvt nfin=2 $ holds both cells off
Npcellpos2 midb gate2 signb vdd pmos_lvt nfin=4 $ binary weight
Npcellneg2 mid gate2 sign vdd pmos_lvt nfin=4 $ binary weight

Npinv3 bitb3 trim3 vdd vdd pmos_lvt nfin=1 $ static logic
Ninv3 bitb3 trim3 vss vss nmos_lvt nfin=1 $ static logic
Nppass3 gate3 bitb3 vtrim vdd pmos_lvt nfin=8 $ matched to one cell
Nppull3 gate3 trim3 vdd vdd pmos_lvt nfin=4 $ holds both cells off
Npcellpos3 midb gate3 signb vdd pmos_lvt nfin=8 $ binary weight
Npcellneg3 mid gate3 sign vdd pmos_lvt nfin=8 $ binary weight

Npinv4 bitb4 trim4 vdd vdd pmos_lvt nfin=1 $ static logic
Ninv4 bitb4 trim4 vss vss nmos_lvt nfin=1 $ static logic
Nppass4 gate4 bitb4 vtrim vdd pmos_lvt nfin=16 $ matched to one cell
Nppull4 gate4 trim4 vdd vdd pmos_lvt nfin=8 $ holds both cells off
Npcellpos4 midb gate4 signb vdd pmos_lvt nfin=16 $ binary weight
Npcellneg4 mid gate4 sign vdd pmos_lvt nfin=16 $ binary weight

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
Cw_sign sign vss {0.15f*cap_scale}
Cw_bitb0 bitb0 vss {0.15f*cap_scale}
Cw_bitb1 bitb1 vss {0.15f*cap_scale}
Cw_bitb2 bitb2 vss {0.15f*cap_scale}
Cw_bitb3 bitb3 vss {0.15f*cap_scale}
Cw_bitb4 bitb4 vss {0.15f*cap_scale}
Cw_gate0 gate0 vss {0.15f*cap_scale}
Cw_gate1 gate1 vss {0.15f*cap_scale}
Cw_gate2 gate2 vss {0.15f*cap_scale}
Cw_gate3 gate3 vss {0.15f*cap_scale}
Cw_gate4 gate4 vss {0.15f*cap_scale}

.ends
