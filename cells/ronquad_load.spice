.subckt ronquad_load vdd vss if_p if_n vcm

* loads
* 1.8 kohm with 174 um2 of body each, which keeps the load offset near 1.6 mV sigma
xrl_p vdd if_p vss sky130_fd_pr__res_high_po w=5.73 l=30.45
xrl_n vdd if_n vss sky130_fd_pr__res_high_po w=5.73 l=30.45

* common-mode sense
* 100 kohm each
xrs_p if_p vcm vss sky130_fd_pr__res_high_po w=0.35 l=100
xrs_n if_n vcm vss sky130_fd_pr__res_high_po w=0.35 l=100

* wire estimate
cw_if_p if_p vss 20f
* wire estimate
cw_if_n if_n vss 20f

.ends ronquad_load
