ronquad wake-up of the frozen-quad path from a pd release
* klu runs the extracted blocks 1.5 times faster. .noise keeps the default solver, which klu breaks
.option klu
.param lo_v=0.6
.param drive=20m
.param release=100n
.param stop=1.6u
.csparam release_s={release + 50p}
.csparam stop_s={stop}
.include benches/next_stage.spice

vdd vdd 0 {vdd}

* pd released with a 100 ps edge, timed from the middle of the edge
vpd pd 0 pulse({vdd} 0 {release} 100p 100p 10u 20u)

xref vdd 0 pd pd_i en_i vbn vdd ronquad_ref
xbias vdd 0 pd_i en_i vbn vbp vcm_rf vcm_lo vbn_cm ronquad_bias
xcore vdd 0 g_p g_n lg_p lg_n if_p if_n vbp vsink vcm ronquad_core
xcmfb vdd 0 vcm vsink vbn_cm pd_i en_i ronquad_cmfb

* dc differential drive around vcm_rf, 50 ohm a side
vdrive drive_p vcm_rf dc {drive/2}
edrive drive_n vcm_rf drive_p vcm_rf -1
rgp drive_p g_p 50
rgn drive_n g_n 50

vlop lo_src_p vcm_lo {lo_v/2}
vlon lo_src_n vcm_lo {-lo_v/2}
rlop lo_src_p lg_p 50
rlon lo_src_n lg_n 50

xnext if_p if_n 0 ronquad_next_stage

.control
save if_p if_n
tran 1n $&stop_s 0 1n
let y = v(if_p) - v(if_n)
wrdata wake.txt y
echo "release_s = $&release_s"
.endc
.end
