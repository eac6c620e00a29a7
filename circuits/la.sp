.subckt la inp inn outp outn cal_en vbn vbs vdd vss

* stage 1
* 1.3k: 0.17 V drop with the subtractor, stage 2 keeps its tail at ss
Rload1p vdd stage1p {1.3k*res_scale}
Rload1n vdd stage1n {1.3k*res_scale}
* lvt 40 fins: gm/Id near 21, out of triode at 0.6 V input at ss
Nin1p stage1n inp tail1 vss nmos_lvt nfin=40
Nin1n stage1p inn tail1 vss nmos_lvt nfin=40
* 20 fins: 160 uA
Ntail1 tail1 vbn vss vss nmos_lvt nfin=20

* offset subtractor
* 12 fins: small drain load on stage 1
Nsubp stage1p errorp tailsub vss nmos_slvt nfin=12
Nsubn stage1n errorn tailsub vss nmos_slvt nfin=12
* 12 fins: 100 uA, 52 to 70 mV of correction at the input
Ntailsub tailsub vbs vss vss nmos_lvt nfin=12

* stage 2
* 1.8k: 0.15 V drop, 2.9 of gain
Rload2p vdd stage2p {1.8k*res_scale}
Rload2n vdd stage2n {1.8k*res_scale}
* 40 fins: gm/Id near 21 at 2 uA a fin
Nin2p stage2n stage1p tail2 vss nmos_slvt nfin=40
Nin2n stage2p stage1n tail2 vss nmos_slvt nfin=40
* 20 fins: 170 uA
Ntail2 tail2 vbn vss vss nmos_lvt nfin=20
* 40 fins: cancel the input pair's gate-drain capacitance
Nneutral2p stage2n stage1n vdd vss nmos_rvt nfin=40
Nneutral2n stage2p stage1p vdd vss nmos_rvt nfin=40

* output stage
* 680: 300 mVpp swing and 0.59 V common mode at ss
Rload3p vdd outp {680*res_scale}
Rload3n vdd outn {680*res_scale}
* 40 fins: limits fully on the stage 2 swing
Nin3p outn stage2p tail3 vss nmos_slvt nfin=40
Nin3n outp stage2n tail3 vss nmos_slvt nfin=40
* 26 fins: 220 uA
Ntail3 tail3 gate3 vss vss nmos_lvt nfin=26
* The neutralizing devices also cancel the data that couples through the idle input pair while cal_en is high.
* 40 fins: match the input pair's gate-drain capacitance, rvt for low leakage
Nneutralp outn stage2n vdd vss nmos_rvt nfin=40
Nneutraln outp stage2p vdd vss nmos_rvt nfin=40

* calibration dummy
* 32 fins with 1k degeneration: 1.6 mV sigma at the slicers
Ndummyp outn common degenp vss nmos_slvt nfin=32
Ndummyn outp common degenn vss nmos_slvt nfin=32
Rdegenp degenp taildummy {1k*res_scale}
Rdegenn degenn taildummy {1k*res_scale}
* 26 fins: same current as the output stage, so the common mode holds
Ntaildummy taildummy gatedummy vss vss nmos_lvt nfin=26
Rcommonp outp common {200k*res_scale}
Rcommonn outn common {200k*res_scale}
Ccommon common vss {100f*cap_scale}

* tail steering
* The tail gates are switched rather than the tail current, so no switch sits in the output stack.
Ninvert cal_enb cal_en vss vss nmos_lvt nfin=1
Npinvert cal_enb cal_en vdd vdd pmos_lvt nfin=2
Npass3 gate3 cal_enb vbs vss nmos_slvt nfin=2
Nground3 gate3 cal_en vss vss nmos_lvt nfin=1
Npassdummy gatedummy cal_en vbs vss nmos_slvt nfin=2
Ngrounddummy gatedummy cal_enb vss vss nmos_lvt nfin=1

* output lowpass
* 1.15 us: 2.8 MHz closed-loop corner at tt, under 5 MHz at ff
Rlpp outp lpp {1meg*res_scale}
Rlpn outn lpn {1meg*res_scale}
Clpp lpp vss {1.15p*cap_scale}
Clpn lpn vss {1.15p*cap_scale}

* error amplifier
* 24k: 0.2 V drop, about 5 of gain
Rerrorp vdd errorp {24k*res_scale}
Rerrorn vdd errorn {24k*res_scale}
* rvt 16 fins: weak inversion, and the drain stays out of triode at ss
Nerrorp errorn lpp tailerror vss nmos_rvt nfin=16
Nerrorn errorp lpn tailerror vss nmos_rvt nfin=16
* 2 fins: 17 uA
Ntailerror tailerror vbn vss vss nmos_lvt nfin=2
* The subtractor gates are held down at high frequency, because their drain coupling would otherwise load stage 1.
Cerrorp errorp vss {50f*cap_scale}
Cerrorn errorn vss {50f*cap_scale}

* wire loads
Cw_stage1p stage1p vss {0.15f*cap_scale}
Cw_stage1n stage1n vss {0.15f*cap_scale}
Cw_stage2p stage2p vss {0.15f*cap_scale}
Cw_stage2n stage2n vss {0.15f*cap_scale}
Cw_tail1 tail1 vss {0.15f*cap_scale}
Cw_tail2 tail2 vss {0.15f*cap_scale}
Cw_tail3 tail3 vss {0.15f*cap_scale}
Cw_tailsub tailsub vss {0.15f*cap_scale}
Cw_taildummy taildummy vss {0.15f*cap_scale}
Cw_degenp degenp vss {0.15f*cap_scale}
Cw_degenn degenn vss {0.15f*cap_scale}
Cw_common common vss {0.15f*cap_scale}
Cw_gate3 gate3 vss {0.15f*cap_scale}
Cw_gatedummy gatedummy vss {0.15f*cap_scale}
Cw_cal_enb cal_enb vss {0.15f*cap_scale}
Cw_lpp lpp vss {0.15f*cap_scale}
Cw_lpn lpn vss {0.15f*cap_scale}
Cw_errorp errorp vss {0.15f*cap_scale}
Cw_errorn errorn vss {0.15f*cap_scale}
Cw_tailerror tailerror vss {0.15f*cap_scale}

.ends
