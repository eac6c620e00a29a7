.subckt tia inp inn outp outn vbn vdd vss

* input inverters
* rvt under slvt trips near 0.43 V, 55 mS a side at ss
Nin_nmos_p stage1_p inp vss vss nmos_rvt nfin=460
Nin_pmos_p stage1_p inp vdd vdd pmos_slvt nfin=1000
Nin_nmos_n stage1_n inn vss vss nmos_rvt nfin=460
Nin_pmos_n stage1_n inn vdd vdd pmos_slvt nfin=1000

* node 1 load
* 600 ohm a side sets the core pole that peaks the loop
Rload1 stage1_p stage1_n {1200*res_scale}
* self-biased and cross-coupled inverters cancel for the differential signal and load only the common mode, which keeps the common-mode loop of the pseudo-differential core stable
* 40 fins give 12 mS of common-mode load a side
Nself1_nmos_p stage1_p stage1_p vss vss nmos_lvt nfin=40
Nself1_pmos_p stage1_p stage1_p vdd vdd pmos_lvt nfin=56
Nself1_nmos_n stage1_n stage1_n vss vss nmos_lvt nfin=40
Nself1_pmos_n stage1_n stage1_n vdd vdd pmos_lvt nfin=56
Ncross1_nmos_p stage1_p stage1_n vss vss nmos_lvt nfin=40
Ncross1_pmos_p stage1_p stage1_n vdd vdd pmos_lvt nfin=56
Ncross1_nmos_n stage1_n stage1_p vss vss nmos_lvt nfin=40
Ncross1_pmos_n stage1_n stage1_p vdd vdd pmos_lvt nfin=56

* stage 2
* 52 fins keep node 2 noise under the input pair
Nstage2_nmos_p stage2_p stage1_p vss vss nmos_lvt nfin=52
Nstage2_pmos_p stage2_p stage1_p vdd vdd pmos_lvt nfin=72
Nstage2_nmos_n stage2_n stage1_n vss vss nmos_lvt nfin=52
Nstage2_pmos_n stage2_n stage1_n vdd vdd pmos_lvt nfin=72

* node 2 load
* 350 ohm a side
Rload2 stage2_p stage2_n {700*res_scale}
* 32 fins hold the stage 2 common-mode gain under one
Nself2_nmos_p stage2_p stage2_p vss vss nmos_lvt nfin=32
Nself2_pmos_p stage2_p stage2_p vdd vdd pmos_lvt nfin=45
Nself2_nmos_n stage2_n stage2_n vss vss nmos_lvt nfin=32
Nself2_pmos_n stage2_n stage2_n vdd vdd pmos_lvt nfin=45
Ncross2_nmos_p stage2_p stage2_n vss vss nmos_lvt nfin=32
Ncross2_pmos_p stage2_p stage2_n vdd vdd pmos_lvt nfin=45
Ncross2_nmos_n stage2_n stage2_p vss vss nmos_lvt nfin=32
Ncross2_pmos_n stage2_n stage2_p vdd vdd pmos_lvt nfin=45

* output stage
* 184 fins drive the feedback resistor and the la input
Nstage3_nmos_p outp stage2_p vss vss nmos_lvt nfin=184
Nstage3_pmos_p outp stage2_p vdd vdd pmos_lvt nfin=256
Nstage3_nmos_n outn stage2_n vss vss nmos_lvt nfin=184
Nstage3_pmos_n outn stage2_n vdd vdd pmos_lvt nfin=256

* output load
* 200 ohm a side
Rload3_p outp common3 {200*res_scale}
Rload3_n outn common3 {200*res_scale}
* 1 pF leaves the dc common mode to the feedback loop
Ccommon3 common3 vss {1000f*cap_scale}

* shunt feedback
* 600 ohm from the noise budget
Rfeedback_p outp inp {600*res_scale}
Rfeedback_n outn inn {600*res_scale}

* active feedback to node 1
* 6 fins, gmf1 of 0.44 mS, light so that the nested path sets the core gain
Nfeedback1_p stage1_p outp tail_feedback1 vss nmos_lvt nfin=6
Nfeedback1_n stage1_n outn tail_feedback1 vss nmos_lvt nfin=6
* 12 fins, about 85 uA
Ntail_feedback1 tail_feedback1 vbn vss vss nmos_lvt nfin=12

* zero-nested feedback to node 2
* 20 fins, gmf2 of 1.1 mS
Nfeedback2_p zero_p outp tail_feedback2 vss nmos_lvt nfin=20
Nfeedback2_n zero_n outn tail_feedback2 vss nmos_lvt nfin=20
* 12 fins keep the pole node near 0.44 V
Ntail_feedback2 tail_feedback2 vbn vss vss nmos_lvt nfin=12
* 4.3 kohm and 560 fF put the zero at 66 MHz, under the 0.5 GHz input pole
Rzero_p vdd zero_p {4300*res_scale}
Rzero_n vdd zero_n {4300*res_scale}
Czero_p zero_p vss {560f*cap_scale}
Czero_n zero_n vss {560f*cap_scale}
* 64 fins, gmz of 5.5 mS, cut the core gain to 3.5 below the zero
Nzero_p stage2_p zero_p tail_zero vss nmos_lvt nfin=64
Nzero_n stage2_n zero_n tail_zero vss nmos_lvt nfin=64
* 480 fins sit in triode, so the pole node sets about 1.8 mA and gmz follows the corner of the core
Ntail_zero tail_zero vbn vss vss nmos_lvt nfin=480

* wire loads
Cw_stage1_p stage1_p vss {0.15f*cap_scale}
Cw_stage1_n stage1_n vss {0.15f*cap_scale}
Cw_stage2_p stage2_p vss {0.15f*cap_scale}
Cw_stage2_n stage2_n vss {0.15f*cap_scale}
Cw_common3 common3 vss {0.15f*cap_scale}
Cw_tail_feedback1 tail_feedback1 vss {0.15f*cap_scale}
Cw_tail_feedback2 tail_feedback2 vss {0.15f*cap_scale}
Cw_zero_p zero_p vss {0.15f*cap_scale}
Cw_zero_n zero_n vss {0.15f*cap_scale}
Cw_tail_zero tail_zero vss {0.15f*cap_scale}

.ends
