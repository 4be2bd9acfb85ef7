.subckt ronquad_cmfb vdd vss vcm vsink vbn_cm pd_i en_i

* reference divider at 0.6 vdd
* five 40.8 kohm units draw 8.8 uA at tt, and the switches add under 1% to the ratio
xdsw_p vdd pd_i dtop vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xr1 dtop dm1 vss sky130_fd_pr__res_high_po_0p35 l=40
xr2 dm1 vref vss sky130_fd_pr__res_high_po_0p35 l=40
xr3 vref dm2 vss sky130_fd_pr__res_high_po_0p35 l=40
xr4 dm2 dm3 vss sky130_fd_pr__res_high_po_0p35 l=40
xr5 dm3 dbot vss sky130_fd_pr__res_high_po_0p35 l=40
xdsw_n dbot en_i vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16

* supply switch and mirror
* wide switch, 20 mV drop at 80 uA
xsup vdd pd_i top vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* 1 uA/um keeps the diode at 1.2 V source-gate at ss_cold, so the input pair stays saturated
xm3 mir mir top vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xm4 vsink mir top vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
* ties the mirror gate to its source in power-down
xhold mir en_i top vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input pair
* small gates, because the 50 kohm sense node would otherwise add a pole near 20 MHz
xm1 mir vcm s1 vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xm2 vsink vref s2 vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
* 20.9 kohm sets the loop bandwidth and widens the input range against slewing
xrdeg s1 s2 vss sky130_fd_pr__res_high_po_0p35 l=20

* split tails
* 40 uA each, twice xm_cm_diode. 48/0.5 keeps them saturated at ff, 85 C and 1.62 V
xt1 s1 vbn_cm vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=12 ad=5.8 as=6.96 pd=50.32 ps=60.48
xt2 s2 vbn_cm vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=12 ad=5.8 as=6.96 pd=50.32 ps=60.48

* compensation
* 3.2 pF, far above the 0.11 pF of sink gates, puts the loop's unity gain at 21 MHz at tt, 20 MHz as drawn
* four units, since a mim unit is at most 30 um a side
* 2 fF/um2 over (w + 0.15 um) squared gives 3.226 pF, against 3.224 pF for one 40 um square
xcc_a vsink vss sky130_fd_pr__cap_mim_m3_1 w=19.93 l=19.93
xcc_b vsink vss sky130_fd_pr__cap_mim_m3_1 w=19.93 l=19.93
xcc_c vsink vss sky130_fd_pr__cap_mim_m3_1 w=19.93 l=19.93
xcc_d vsink vss sky130_fd_pr__cap_mim_m3_1 w=19.93 l=19.93

* sink clamp
* minimum size, it only holds a node that is already discharging
xclamp vsink pd_i vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends ronquad_cmfb
