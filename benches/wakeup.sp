ronquad wake-up from power-down
* klu runs the extracted blocks 1.5 times faster. .noise keeps the default solver, which klu breaks
.option klu
.param flo=2.4e9
.param fif=10e6
.param release=100n
.param max_step=40p
.csparam max_step_s={max_step}
.csparam release_s={release + 50p}
.csparam flo_hz={flo}
.csparam fif_hz={fif}
.include cells/ronquad_core.spice
.include cells/ronquad.spice
.include benches/next_stage.spice

vdd vdd 0 {vdd}

* pd released with a 100 ps edge, timed from the middle of the edge
vpd pd 0 pulse({vdd} 0 {release} 100p 100p 10u 20u)

vrfp rf_src_p 0 sin(0 10m {flo+fif})
vrfn rf_src_n 0 sin(0 -10m {flo+fif})
rrfp rf_src_p rf_p 50
rrfn rf_src_n rf_n 50

vlop lo_src_p 0 pulse(0 0.6 0 40p 40p {0.5/flo-40p} {1/flo})
vlon lo_src_n 0 pulse(0.6 0 0 40p 40p {0.5/flo-40p} {1/flo})
rlop lo_src_p lo_p 50
rlon lo_src_n lo_n 50

xdut vdd 0 rf_p rf_n lo_p lo_n if_p if_n pd ronquad

xnext if_p if_n 0 ronquad_next_stage

.control
save v(rf_p) v(rf_n) v(if_p) v(if_n)

* wake-up run, from the power-down operating point
tran $&max_step_s 1000n 0 $&max_step_s
let vrf = v(rf_p) - v(rf_n)
let vif = v(if_p) - v(if_n)
wrdata wake.txt vrf vif

* settled reference, pd low throughout, same rf and lo
alter @vpd[pulse] = [ 0 0 0 100p 100p 10u 20u ]
tran $&max_step_s 300n 0 $&max_step_s
let vrf = v(rf_p) - v(rf_n)
let vif = v(if_p) - v(if_n)
wrdata settled.txt vrf vif

let frf = flo_hz + fif_hz
echo "-frf $&frf -fif $&fif_hz -release $&release_s" > tones.txt
.endc
.end
