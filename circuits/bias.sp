.subckt bias iref vbn_tia vbn_la vbs_la vbs_pi vdd vss

* bench reference
* iref no longer sets any current. It ends in a diode so that the bench's 20 uA keeps a dc path and the lane keeps its ports.
Nref iref iref vss vss nmos_lvt nfin=2  $ 10 uA a fin, as the old mirror input
Cw_iref iref vss {0.15f*cap_scale}

* constant-gm core
* gm of the diode is fixed by rgm, so gm times a load resistor holds over process, temperature and res_scale
Ngm_diode gm_n gm_n vss vss nmos_lvt nfin=64  $ 1.25 uA a fin, near the density of the la input pairs
Ngm_wide gm_p gm_n gm_source vss nmos_lvt nfin=256  $ four times the diode at the same current
Rgm gm_source vss {600*res_scale}  $ 80 uA a branch at tt
* Each pmos source device is stacked on a wider cascode whose gate shares its own, so every source device's drain sits one cascode vgs above gm_p and the branches and the output mirrors match whatever the supply.
Npgm_diode gm_top gm_p vdd vdd pmos_slvt nfin=16  $ 5 uA a fin, slvt for headroom at 0.665 V
Npgm_cascode gm_p gm_p gm_top vdd pmos_slvt nfin=32  $ twice the fins, so gm_top keeps about 0.1 V under vdd
Npgm_mirror gm_mirror gm_p vdd vdd pmos_slvt nfin=16  $ equal branch currents
Npgm_mirror_cascode gm_n gm_p gm_mirror vdd pmos_slvt nfin=32  $ as its twin cascode

* constant-gm start-up
* Only while gm_n sits near ground does gm_start rise and the kick device pull current from gm_p into gm_n, so zero current is no dc solution.
Rgm_pull vdd gm_start {200k*res_scale}  $ 3.5 uA while the loop runs
Ngm_sense gm_start gm_n vss vss nmos_lvt nfin=16  $ sinks the pull-up many times over at the running gm_n
Ngm_kick gm_p gm_start gm_n vss nmos_lvt nfin=2  $ 50 to 110 uA with the loop off, little leakage with it on

* swing reference
* The swing is a fixed fraction of the supply, because the cml loads hang from vdd and their headroom scales with it, and no reference on this process holds better than the 5% supply range.
Rswing_top vdd swing_ref {8.75k*res_scale}
Rswing_bottom swing_ref vss {1.13k*res_scale}  $ 0.11 vdd, lifted to 0.17 V by the diode current
Cswing_ref swing_ref vss {2p*cap_scale}  $ keeps supply ripple off the swing lines

* constant-swing core
* The diode's source sits on swing_ref and the matched wide device's source on rswing, so rswing carries the reference voltage.
Nsw_diode sw_n sw_n swing_ref vss nmos_lvt nfin=128  $ same size and current as sw_wide, so their vgs cancel
Nsw_wide sw_p sw_n sw_source vss nmos_lvt nfin=128  $ 0.66 uA a fin, a 2 mV vgs sigma on the 0.17 V swing
Rswing sw_source vss {1.95k*res_scale}  $ 85 uA at tt, same kind as the cml loads, so current times load holds
Npsw_diode sw_top sw_p vdd vdd pmos_slvt nfin=16  $ 5 uA a fin, as the gm core
Npsw_cascode sw_p sw_p sw_top vdd pmos_slvt nfin=32  $ twice the fins, as the gm core
Npsw_mirror sw_mirror sw_p vdd vdd pmos_slvt nfin=16  $ equal branch currents, so the diode matches sw_wide
Npsw_mirror_cascode sw_n sw_p sw_mirror vdd pmos_slvt nfin=32  $ as its twin cascode
* The diode current flows into swing_ref and lifts it. Its thevenin resistance is kept under half of rswing, so the loop gain stays near 0.6.

* constant-swing start-up
* the sense device's source is on swing_ref, so it is off exactly while sw_n rests there
Rsw_pull vdd sw_start {200k*res_scale}  $ 3 uA while the loop runs
Nsw_sense sw_start sw_n swing_ref vss nmos_lvt nfin=16  $ as the gm sense device
Nsw_kick sw_p sw_start sw_n vss nmos_lvt nfin=2  $ 28 to 58 uA with the loop off

* output mirrors
* each line is a diode at 10 uA a fin at tt, so the consumers' tail fins keep their meaning
Npm_tia top_tia gm_p vdd vdd pmos_slvt nfin=32  $ 160 uA
Npc_tia vbn_tia gm_p top_tia vdd pmos_slvt nfin=64  $ twice the source device, as in the core
Nd_tia vbn_tia vbn_tia vss vss nmos_lvt nfin=16  $ 10 uA a fin, 16 fins for matching
Npm_la top_la gm_p vdd vdd pmos_slvt nfin=32
Npc_la vbn_la gm_p top_la vdd pmos_slvt nfin=64
Nd_la vbn_la vbn_la vss vss nmos_lvt nfin=16
Npm_sla top_sla sw_p vdd vdd pmos_slvt nfin=32
Npc_sla vbs_la sw_p top_sla vdd pmos_slvt nfin=64
Nd_sla vbs_la vbs_la vss vss nmos_lvt nfin=16
Npm_spi top_spi sw_p vdd vdd pmos_slvt nfin=32
Npc_spi vbs_pi sw_p top_spi vdd pmos_slvt nfin=64
Nd_spi vbs_pi vbs_pi vss vss nmos_lvt nfin=16

* reservoirs
* the diodes drive long tail gates, so each is held by a local reservoir
Cd_tia vbn_tia vss {1p*cap_scale}
Cd_la vbn_la vss {1p*cap_scale}
Cd_sla vbs_la vss {1p*cap_scale}
Cd_spi vbs_pi vss {1p*cap_scale}

* wire loads
Cw_gm_n gm_n vss {0.15f*cap_scale}
Cw_gm_p gm_p vss {0.15f*cap_scale}
Cw_gm_source gm_source vss {0.15f*cap_scale}
Cw_gm_start gm_start vss {0.15f*cap_scale}
Cw_swing_ref swing_ref vss {0.15f*cap_scale}
Cw_sw_n sw_n vss {0.15f*cap_scale}
Cw_sw_p sw_p vss {0.15f*cap_scale}
Cw_sw_source sw_source vss {0.15f*cap_scale}
Cw_sw_start sw_start vss {0.15f*cap_scale}
Cw_gm_top gm_top vss {0.15f*cap_scale}
Cw_gm_mirror gm_mirror vss {0.15f*cap_scale}
Cw_sw_top sw_top vss {0.15f*cap_scale}
Cw_sw_mirror sw_mirror vss {0.15f*cap_scale}
Cw_top_tia top_tia vss {0.15f*cap_scale}
Cw_top_la top_la vss {0.15f*cap_scale}
Cw_top_sla top_sla vss {0.15f*cap_scale}
Cw_top_spi top_spi vss {0.15f*cap_scale}

.ends
