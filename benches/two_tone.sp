ronquad two-tone intermodulation
* klu runs the extracted blocks 1.5 times faster
.option klu
.param flo=2.4e9
.param fif=10e6
.param fspace=1e6
.param lo_v=0.6
* peak differential emf of each tone, about -20 dBm a tone at the pins
.param tone_v=46m
.param max_step=40p
.param settle=200n
.csparam flo_hz={flo}
.csparam f1_hz={flo+fif}
.csparam f2_hz={flo+fif+fspace}
.csparam window_s={1/fspace}
.csparam tone_v_v={tone_v}
.csparam max_step_s={max_step}
.csparam settle_s={settle}
.include cells/ronquad_core.spice
.include cells/ronquad.spice
.include benches/next_stage.spice

vdd vdd 0 {vdd}
vpd pd 0 0

* two rf tones in series on each side, 2 x 50 ohm
vrfp1 rf_src_p rf_mid_p sin(0 {tone_v/2} {flo+fif})
vrfp2 rf_mid_p 0 sin(0 {tone_v/2} {flo+fif+fspace})
vrfn1 rf_src_n rf_mid_n sin(0 {-tone_v/2} {flo+fif})
vrfn2 rf_mid_n 0 sin(0 {-tone_v/2} {flo+fif+fspace})
rrfp rf_src_p rf_p 50
rrfn rf_src_n rf_n 50

* lo, 2 lo_v peak-to-peak differential (1.2 V), 40 ps edges, 2 x 50 ohm
vlop lo_src_p 0 pulse(0 {lo_v} 0 40p 40p {0.5/flo-40p} {1/flo})
vlon lo_src_n 0 pulse({lo_v} 0 0 40p 40p {0.5/flo-40p} {1/flo})
rlop lo_src_p lo_p 50
rlon lo_src_n lo_n 50

xdut vdd 0 rf_p rf_n lo_p lo_n if_p if_n pd ronquad

xnext if_p if_n 0 ronquad_next_stage

.control
save v(rf_src_p) v(rf_src_n) v(rf_p) v(rf_n) v(if_p) v(if_n)
let stop = settle_s + window_s
tran $&max_step_s $&stop 0 $&max_step_s

* the record is 1 us, whole periods of both tones, their products and the lo
let vsrc = v(rf_src_p) - v(rf_src_n)
let vrf = v(rf_p) - v(rf_n)
let vif = v(if_p) - v(if_n)
wrdata two_tone.txt vsrc vrf vif
echo "-flo $&flo_hz -f1 $&f1_hz -f2 $&f2_hz -window $&window_s -emf $&tone_v_v" > tones.txt
.endc
.end
