.subckt ronquad_ref vdd vss pd pd_i en_i vbn vdd_start

* pd buffers
xm_en_p en_i pd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ edges of a few ns into 100 ff
xm_en_n en_i pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the pmos width
xm_pd_p pd_i en_i vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ edges of a few ns into 100 ff
xm_pd_n pd_i en_i vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the pmos width

* beta multiplier
* the pmos side runs at the input pair's length and density, so the pair's gm follows 1/r.
* xm_p2 is eight repeated fingers in a well tied to source_b, which keeps it on the same model bin as xm_p1 and free of body effect.
xm_p1_1 vpg vpg source_a vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.18 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 20 uA in 2.4 um, the pair density
xm_p1_2 vpg vpg source_a vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.18 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ repeated finger
xm_p2_1 vbn vpg source_b source_b sky130_fd_pr__pfet_01v8 w=1.2 l=0.18 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ k = 4
xm_p2_2 vbn vpg source_b source_b sky130_fd_pr__pfet_01v8 w=1.2 l=0.18 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ k = 4
xm_p2_3 vbn vpg source_b source_b sky130_fd_pr__pfet_01v8 w=1.2 l=0.18 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ k = 4
xm_p2_4 vbn vpg source_b source_b sky130_fd_pr__pfet_01v8 w=1.2 l=0.18 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ k = 4
xm_p2_5 vbn vpg source_b source_b sky130_fd_pr__pfet_01v8 w=1.2 l=0.18 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ k = 4
xm_p2_6 vbn vpg source_b source_b sky130_fd_pr__pfet_01v8 w=1.2 l=0.18 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ k = 4
xm_p2_7 vbn vpg source_b source_b sky130_fd_pr__pfet_01v8 w=1.2 l=0.18 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ k = 4
xm_p2_8 vbn vpg source_b source_b sky130_fd_pr__pfet_01v8 w=1.2 l=0.18 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ k = 4
xr_deg top_b source_b vss sky130_fd_pr__res_high_po_1p41 l=28.37 $ sets 21.3 uA in the vbn load at tt
xm_n1 drain_a vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=1.16 as=1.45 pd=9.16 ps=11.45 $ vbn contract device, 2.5 uA/um
xm_n2 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=1.16 as=1.45 pd=9.16 ps=11.45 $ vbn contract device

* branch switches
* equal pmos switches head both branches at equal current, so their drops cancel in the loop
xm_sw_top_a source_a pd_i vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 15 mv at ss_cold
xm_sw_top_b top_b pd_i vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xm_sw_top_a
xm_sw_a vpg en_i drain_a vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drain side, its drop is harmless

* power-down clamps
xm_clamp_p vpg en_i vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static only
xm_clamp_n vbn pd_i vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static only

* start-up
* the pull-up gate sits on vbn, so it is strong at zero current and draws tens of na once the reference runs
xm_su_pull sense vbn vdd_start vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.2 uA at ff_hot
xm_su_hold sense en_i vdd_start vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ presets sense for a fast restart
xm_su_sense sense vbn sense_s vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sinks far more than the pull-up
xm_su_sense_sw sense_s en_i vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xm_su_cut1 vpg en_i kick_a vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xm_su_cut2 kick_a en_i kick_b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xm_su_kick kick_b sense vbn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ restart in about 130 ns at ss_cold

.ends
