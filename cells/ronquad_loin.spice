.subckt ronquad_loin vss lo_p lo_n lg_p lg_n vcm_lo

* coupling
* 1 pf against about 90 ff of two quad gates and wire, bottom plate on the pin side
xcc_p lg_p lo_p sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcc_n lg_n lo_n sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* gate ties
* 15.7 kohm with 1 pf gives 15.6 ns, under the 20 ns wake-up share
* two 15.5 um segments each, so that the row is no taller than a coupling unit
xrb_p1 lg_p rb_p vss sky130_fd_pr__res_high_po_0p69 l=15.5
xrb_p2 rb_p vcm_lo vss sky130_fd_pr__res_high_po_0p69 l=15.5
xrb_n1 lg_n rb_n vss sky130_fd_pr__res_high_po_0p69 l=15.5
xrb_n2 rb_n vcm_lo vss sky130_fd_pr__res_high_po_0p69 l=15.5

.ends ronquad_loin
