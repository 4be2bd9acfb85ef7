ronquad power-down supply current
.include cells/ronquad_core.spice
.include cells/ronquad.spice

vdd vdd 0 {vdd}
vpd pd 0 {vdd}

* rf quiet, lo parked in one state
rrfp 0 rf_p 50
rrfn 0 rf_n 50
vlop lo_src_p 0 0.6
vlon lo_src_n 0 0
rlop lo_src_p lo_p 50
rlon lo_src_n lo_n 50

xdut vdd 0 rf_p rf_n lo_p lo_n if_p if_n pd ronquad

xrnext_p if_p if_mid 0 sky130_fd_pr__res_high_po w=1 l=75.8
xrnext_n if_n if_mid 0 sky130_fd_pr__res_high_po w=1 l=75.8
xcnext_p if_p 0 sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xcnext_n if_n 0 sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1

.control
save i(vdd)
* a transient, because a failed operating point would pass unnoticed
tran 10n 20u
meas tran idd avg i(vdd) from=10u to=20u
let idd_ua = -idd * 1e6
echo "idd_ua = $&idd_ua"
.endc
.end
