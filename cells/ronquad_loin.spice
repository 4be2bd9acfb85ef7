.subckt ronquad_loin vss lo_p lo_n lg_p lg_n vcm_lo

* coupling
* 1 pf against about 90 ff of two quad gates and wire, bottom plate on the pin side
xcc_p lg_p lo_p sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcc_n lg_n lo_n sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* gate ties
* 15 kohm with 1 pf gives 15 ns, under the 20 ns wake-up share
xrb_p lg_p vcm_lo vss sky130_fd_pr__res_high_po_0p69 l=31
xrb_n lg_n vcm_lo vss sky130_fd_pr__res_high_po_0p69 l=31

* wire estimate, pin to both quad gates
cw_lg_p lg_p vss 6f
cw_lg_n lg_n vss 6f

.ends ronquad_loin
