ronquad transconductor dc transfer into the frozen quad and loads
.param lo_v=0.6
.param x_max=50m
.param x_step=1m
.csparam drive_max={x_max/2}
.csparam drive_step={x_step/2}
.include benches/next_stage.spice

vdd vdd 0 {vdd}
vpd pd 0 0

xref vdd 0 pd pd_i en_i vbn vdd ronquad_ref
xbias vdd 0 pd_i en_i vbn vbp vcm_rf vcm_lo vbn_cm ronquad_bias
xcore vdd 0 g_p g_n lg_p lg_n if_p if_n vbp vsink vcm ronquad_core
xcmfb vdd 0 vcm vsink vbn_cm pd_i en_i ronquad_cmfb

* differential gate drive around vcm_rf, 50 ohm a side
vdrive drive_p vcm_rf dc 0 ac 0.5
edrive drive_n vcm_rf drive_p vcm_rf -1
rgp drive_p g_p 50
rgn drive_n g_n 50

vlop lo_src_p vcm_lo {lo_v/2}
vlon lo_src_n vcm_lo {-lo_v/2}
rlop lo_src_p lg_p 50
rlon lo_src_n lg_n 50

xnext if_p if_n 0 ronquad_next_stage

.control
save g_p g_n if_p if_n
ac lin 1 100k 100k
let gain = mag((v(if_p) - v(if_n)) / (v(g_p) - v(g_n)))
echo "ac_gain = $&gain"

* each source carries half of x
let drive_min = -drive_max
dc vdrive $&drive_min $&drive_max $&drive_step
let x = v(g_p) - v(g_n)
let y = v(if_p) - v(if_n)
setscale x
wrdata sweep.txt y
.endc
.end
