ronquad power-down supply current of the frozen-quad path
* klu runs the extracted blocks 1.5 times faster. .noise keeps the default solver, which klu breaks
.option klu
.param lo_v=0.6
.include benches/next_stage.spice

vdd vdd 0 {vdd}
vpd pd 0 {vdd}

xref vdd 0 pd pd_i en_i vbn vdd ronquad_ref
xbias vdd 0 pd_i en_i vbn vbp vcm_rf vcm_lo vbn_cm ronquad_bias
xcore vdd 0 g_p g_n lg_p lg_n if_p if_n vbp vsink vcm ronquad_core
xcmfb vdd 0 vcm vsink vbn_cm pd_i en_i ronquad_cmfb

rgp vcm_rf g_p 50
rgn vcm_rf g_n 50
vlop lo_src_p vcm_lo {lo_v/2}
vlon lo_src_n vcm_lo {-lo_v/2}
rlop lo_src_p lg_p 50
rlon lo_src_n lg_n 50

xnext if_p if_n 0 ronquad_next_stage

.control
save i(vdd)
* a transient, because a failed operating point would pass unnoticed
tran 10n 20u
meas tran idd_late avg i(vdd) from=10u to=20u
let idd_pd = -idd_late
echo "idd_pd_a = $&idd_pd"
.endc
.end
