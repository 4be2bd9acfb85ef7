.subckt ronquad_bias vdd vss pd_i en_i vbn vbp vcm_rf vcm_lo vbn_cm

* sinks from vbn and vbn_cm
* xm_sink_rf copies vbn_cm at a third of vbn's density, so it stays saturated where vcm_rf falls to 0.14 v hot at 1.62 v
xm_sink_bp sink_bp vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.9 as=5.8 pd=21.16 ps=42.32 $ 50 uA, one tail finger, drawn as two-finger units, each with its own sources
xm_sink_rf sink_rf vbn_cm vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=12 ad=8.7 as=17.4 pd=63.48 ps=126.96 $ 50 uA, two pair fingers, drawn as two-finger units, each with its own sources
xm_sink_gp sink_gp vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 20 uA

* tail bias
* xm_level copies two pair fingers with their gates on vcm_rf, so they hold xm_tail_copy at the tail's own source-drain voltage
xm_tail_copy level vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one tail finger
xm_level_a vbp vcm_rf level vdd sky130_fd_pr__pfet_01v8 w=3 l=0.18 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ two pair fingers at 50 uA
xm_level_b vbp vcm_rf level vdd sky130_fd_pr__pfet_01v8 w=3 l=0.18 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ repeated, w=6 nf=2 sits in an odd model bin
xm_sw_bp vbp en_i sink_bp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drain side, its drop is harmless

* input pair replica
xr_headroom vdd pair_s vss sky130_fd_pr__res_high_po_1p41 l=35.14 $ 0.42 v tail headroom at tt, 0.26 v at ss_cold
xm_pair_copy_a copy_d vcm_rf pair_s vdd sky130_fd_pr__pfet_01v8 w=3 l=0.18 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ two pair fingers at 50 uA, 8.3 uA/um
xm_pair_copy_b copy_d vcm_rf pair_s vdd sky130_fd_pr__pfet_01v8 w=3 l=0.18 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ repeated, w=6 nf=2 sits in an odd model bin
xm_sw_copy copy_d en_i vcm_rf vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lets vcm_rf sit at vss in power-down
xm_sw_rf vcm_rf en_i sink_rf vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ a few mv, vcm_rf sits under 0.2 v hot at 1.62 v, drawn as two single fingers

* pmos mirror
* the pmos mirror runs at low density so that xm_lo_feed keeps its current with little source-drain voltage
xm_sw_top_gp gp_s pd_i vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same drop as the feed switches
xm_gp_diode vgp vgp gp_s vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=5.8 pd=21.16 ps=42.32 $ 1 uA/um, drawn as two-finger units, each with its own sources
xm_sw_gp vgp en_i sink_gp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drain side, its drop is harmless

* cmfb tail bias
xm_sw_top_cm cm_s pd_i vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xm_sw_top_gp
xm_cm_feed vbn_cm vgp cm_s vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=5.8 pd=21.16 ps=42.32 $ 20 uA, drawn as two-finger units, each with its own sources
xm_cm_diode vbn_cm vbn_cm vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=6 ad=3.48 as=6.96 pd=25.74 ps=51.48 $ half a cmfb tail, drawn as two-finger units, each with its own sources

* quad replica
xm_sw_top_lo lo_s pd_i vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ 2.5 times xm_sw_top_gp, drawn as two single fingers
xm_lo_feed vcm_lo vgp lo_s vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 nf=10 ad=7.25 as=14.5 pd=52.9 ps=105.8 $ 50 uA, drawn as two-finger units, each with its own sources
xm_switch_copy_a vcm_lo vcm_lo fold_copy vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ two switch fingers at 50 uA, the quad's balance density
xm_switch_copy_b vcm_lo vcm_lo fold_copy vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ repeated, w=6 nf=2 sits in an odd model bin
xr_fold fold_copy vss vss sky130_fd_pr__res_high_po_1p41 l=42.76 $ 0.53 v at 52 uA, tt, for fold nodes near 0.47 v at balance

* power-down clamps
xm_clamp_bp vbp en_i vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static only
xm_clamp_rf vcm_rf pd_i vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static only
xm_clamp_gp vgp en_i vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static only
xm_clamp_cm vbn_cm pd_i vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static only
xm_clamp_lo vcm_lo pd_i vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static only

.ends
