.subckt ronquad_core vdd vss g_p g_n lg_p lg_n if_p if_n vbp vsink vcm
xgm vdd vss g_p g_n fold_p fold_n vbp vsink ronquad_gm
xquad vss lg_p lg_n fold_p fold_n if_p if_n ronquad_quad
xload vdd vss if_p if_n vcm ronquad_load
.ends ronquad_core
