.subckt ronquad_iq vdd vss pd rf_p rf_n lo_p lo_n ifi_p ifi_n ifq_p ifq_n

* shared reference, bias and rf coupling
* the drawn coupling network drives both pairs, about 220 ff against its 2 pf
xref vdd vss pd pd_i en_i vbn vdd ronquad_ref
xbias vdd vss pd_i en_i vbn vbp vcm_rf vcm_lo vbn_cm ronquad_bias
xrfin vss rf_p rf_n g_p g_n vcm_rf ronquad_rfin

* lo path
xloin vss lo_p lo_n lg_p lg_n vcm_lo ronquad_loin
xlopp vss lg_p lg_n ppi_p ppi_n ppq_p ppq_n ronquad_lopp
xlobuf vdd vss pd_i en_i vcm_lo ppi_p ppi_n ppq_p ppq_n lgi_p lgi_n lgq_p lgq_n ronquad_lobuf

* i and q mixers
xcore_i vdd vss g_p g_n lgi_p lgi_n ifi_p ifi_n vbp vsink_i vcm_i ronquad_core
xcmfb_i vdd vss vcm_i vsink_i vbn_cm pd_i en_i ronquad_cmfb
xcore_q vdd vss g_p g_n lgq_p lgq_n ifq_p ifq_n vbp vsink_q vcm_q ronquad_core
xcmfb_q vdd vss vcm_q vsink_q vbn_cm pd_i en_i ronquad_cmfb
.ends ronquad_iq
