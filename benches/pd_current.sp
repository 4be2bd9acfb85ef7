ronquad power-down supply current
* klu runs the extracted blocks 1.5 times faster. .noise keeps the default solver, which klu breaks
.option klu
.include cells/ronquad_core.spice
.include cells/ronquad.spice
.include benches/next_stage.spice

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

xnext if_p if_n 0 ronquad_next_stage

.control
save i(vdd)
* a transient, because a failed operating point would pass unnoticed
tran 10n 20u
meas tran idd avg i(vdd) from=10u to=20u
let idd_ua = -idd * 1e6
echo "idd_ua = $&idd_ua"
.endc
.end
