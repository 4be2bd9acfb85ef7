.subckt ronquad_rfin vss rf_p rf_n g_p g_n vcm_rf

* coupling
* 2 pf a side against about 110 ff of pair gate, two 1 pf units each, bottom plates on the pin side
xcc_pa g_p rf_p sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcc_pb g_p rf_p sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcc_na g_n rf_n sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcc_nb g_n rf_n sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* gate ties
* 7.8 kohm with 2 pf gives 15.6 ns, under the 20 ns wake-up share
xrb_p g_p vcm_rf vss sky130_fd_pr__res_high_po_0p69 l=15.5
xrb_n g_n vcm_rf vss sky130_fd_pr__res_high_po_0p69 l=15.5

.ends ronquad_rfin
