.subckt tia inp inn outp outn vbn vdd vss

* input inverters
* rvt under slvt trips near 0.43 V, 55 mS a side at ss
Nin_nmos_p stage1_p inp vss vss nmos_rvt nfin=460
Nin_pmos_p stage1_p inp vdd vdd pmos_slvt nfin=1000
Nin_nmos_n stage1_n inn vss vss nmos_rvt nfin=460
Nin_pmos_n stage1_n inn vdd vdd pmos_slvt nfin=1000

* node 1 load
* 600 ohm a side sets the gain of the input stage
Rload1 stage1_p stage1_n {1200*res_scale}
* The self-biased and cross-coupled inverters cancel for the differential signal and load only the common mode.
* Their noise does not cancel, so they are kept small.
Nself1_nmos_p stage1_p stage1_p vss vss nmos_lvt nfin=12
Nself1_pmos_p stage1_p stage1_p vdd vdd pmos_lvt nfin=17
Nself1_nmos_n stage1_n stage1_n vss vss nmos_lvt nfin=12
Nself1_pmos_n stage1_n stage1_n vdd vdd pmos_lvt nfin=17
Ncross1_nmos_p stage1_p stage1_n vss vss nmos_lvt nfin=12
Ncross1_pmos_p stage1_p stage1_n vdd vdd pmos_lvt nfin=17
Ncross1_nmos_n stage1_n stage1_p vss vss nmos_lvt nfin=12
Ncross1_pmos_n stage1_n stage1_p vdd vdd pmos_lvt nfin=17

* stage 2
* 52 fins keep node 2 noise under the input pair
Nstage2_nmos_p stage2_p stage1_p tail2 tail2 nmos_lvt nfin=52
Nstage2_pmos_p stage2_p stage1_p vdd vdd pmos_lvt nfin=72
Nstage2_nmos_n stage2_n stage1_n tail2 tail2 nmos_lvt nfin=52
Nstage2_pmos_n stage2_n stage1_n vdd vdd pmos_lvt nfin=72

* node 2 load
* 490 ohm a side
Rload2 stage2_p stage2_n {980*res_scale}
* 32 fins hold the stage 2 common-mode gain under one
Nself2_nmos_p stage2_p stage2_p tail2 tail2 nmos_lvt nfin=32
Nself2_pmos_p stage2_p stage2_p vdd vdd pmos_lvt nfin=45
Nself2_nmos_n stage2_n stage2_n tail2 tail2 nmos_lvt nfin=32
Nself2_pmos_n stage2_n stage2_n vdd vdd pmos_lvt nfin=45
Ncross2_nmos_p stage2_p stage2_n tail2 tail2 nmos_lvt nfin=32
Ncross2_pmos_p stage2_p stage2_n vdd vdd pmos_lvt nfin=45
Ncross2_nmos_n stage2_n stage2_p tail2 tail2 nmos_lvt nfin=32
Ncross2_pmos_n stage2_n stage2_p vdd vdd pmos_lvt nfin=45

* output stage
* 184 fins drive the feedback resistor and the la input
Nstage3_nmos_p outp stage2_p tail3 tail3 nmos_lvt nfin=184
Nstage3_pmos_p outp stage2_p vdd vdd pmos_lvt nfin=256
Nstage3_nmos_n outn stage2_n tail3 tail3 nmos_lvt nfin=184
Nstage3_pmos_n outn stage2_n vdd vdd pmos_lvt nfin=256

* stage 2 and 3 tails
* The tails sit at 20 to 85 mV over the corners, in or near triode, a differential ground and a common-mode
* degeneration of 33 to 56 ohm whose resistance follows the bias line, which trims the fast corners' current.
Ntail2 tail2 vbn vss vss nmos_lvt nfin=160
Ntail3 tail3 vbn vss vss nmos_lvt nfin=280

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
* A pair of 24-fin nmos from the output into node 1, biased by the output common mode at about 0.5 mA each
* at tt, closes a local loop around stages 2 and 3 that splits the node 1 and output poles.
* Its gm follows the corner as the core's does, so the loop gains of the corners come closer.
Nactive_p stage1_p outp vss vss nmos_lvt nfin=24
Nactive_n stage1_n outn vss vss nmos_lvt nfin=24

* zero-nested feedback to node 2
* 36 fins, gmf2 of 1.5 mS
Nfeedback2_p zero_p outp tail_feedback2 vss nmos_lvt nfin=36
Nfeedback2_n zero_n outn tail_feedback2 vss nmos_lvt nfin=36
* 12 fins keep the pole node near 0.43 V
Ntail_feedback2 tail_feedback2 vbn vss vss nmos_lvt nfin=12
* 3.8 kohm and 290 fF put the pole at 145 MHz, where the core gain starts to rise over the detector's slow terms
Rzero_p vdd zero_p {3.8k*res_scale}
Rzero_n vdd zero_n {3.8k*res_scale}
Czero_p zero_p vss {290f*cap_scale}
Czero_n zero_n vss {290f*cap_scale}
* 64 fins, gmz of 5.7 mS, cut the core gain below the pole
Nzero_p stage2_p zero_p tail_zero vss nmos_lvt nfin=64
Nzero_n stage2_n zero_n tail_zero vss nmos_lvt nfin=64
* 620 fins sit in triode, so the pole node sets about 1.9 mA and gmz follows the corner of the core
Ntail_zero tail_zero vbn vss vss nmos_lvt nfin=620

* wire loads
Cw_stage1_p stage1_p vss {0.15f*cap_scale}
Cw_stage1_n stage1_n vss {0.15f*cap_scale}
Cw_stage2_p stage2_p vss {0.15f*cap_scale}
Cw_stage2_n stage2_n vss {0.15f*cap_scale}
Cw_tail2 tail2 vss {0.15f*cap_scale}
Cw_tail3 tail3 vss {0.15f*cap_scale}
Cw_common3 common3 vss {0.15f*cap_scale}
Cw_tail_feedback2 tail_feedback2 vss {0.15f*cap_scale}
Cw_zero_p zero_p vss {0.15f*cap_scale}
Cw_zero_n zero_n vss {0.15f*cap_scale}
Cw_tail_zero tail_zero vss {0.15f*cap_scale}

.ends
