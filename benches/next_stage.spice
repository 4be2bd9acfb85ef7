.subckt ronquad_next_stage if_p if_n vss
* 50 kohm differential and 0.3 pF a side
xr_p if_p mid vss sky130_fd_pr__res_high_po w=1 l=75.8
xr_n if_n mid vss sky130_fd_pr__res_high_po w=1 l=75.8
xc_p if_p vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xc_n if_n vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
.ends ronquad_next_stage
