.subckt ronquad_rfin vss rf_p rf_n g_p g_n vcm_rf

* coupling
* 1 pf against about 120 ff of pair gate, bottom plate on the pin side
xcc_p g_p rf_p sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcc_n g_n rf_n sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* gate ties
* 15 kohm with 1 pf gives 15 ns, under the 20 ns wake-up share
xrb_p g_p vcm_rf vss sky130_fd_pr__res_high_po w=0.69 l=31
xrb_n g_n vcm_rf vss sky130_fd_pr__res_high_po w=0.69 l=31

* wire estimate, pin to pair gate
cw_g_p g_p vss 4f
cw_g_n g_n vss 4f

.ends ronquad_rfin
