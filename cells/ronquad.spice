.subckt ronquad vdd vss rf_p rf_n lo_p lo_n if_p if_n pd
xref vdd vss pd pd_i en_i vbn vdd ronquad_ref
xbias vdd vss pd_i en_i vbn vbp vcm_rf vcm_lo vbn_cm ronquad_bias
xrfin vss rf_p rf_n g_p g_n vcm_rf ronquad_rfin
xloin vss lo_p lo_n lg_p lg_n vcm_lo ronquad_loin
xcore vdd vss g_p g_n lg_p lg_n if_p if_n vbp vsink vcm ronquad_core
xcmfb vdd vss vcm vsink vbn_cm pd_i en_i ronquad_cmfb
.ends ronquad
