ronquad conversion gain and supply power
* klu runs the extracted blocks 1.5 times faster. .noise keeps the default solver, which klu breaks
.option klu
.param flo=2.4e9
.param fif=10e6
.param lo_v=0.6
* a 20 ps cap reads the gain 0.03 dB and a 40 ps one 0.12 dB under a 10 ps
* one at tt. 100 ns of settling reads it 1.7 dB low at ss_cold
.param max_step=10p
.param settle=200n
.csparam flo_hz={flo}
.csparam max_step_s={max_step}
.csparam settle_s={settle}
.csparam fif_hz={fif}
.csparam vdd_v={vdd}
.include cells/ronquad_core.spice
.include cells/ronquad.spice
.include benches/next_stage.spice

vdd vdd 0 {vdd}
vpd pd 0 0

* rf, 20 mV peak differential from 2 x 50 ohm
vrfp rf_src_p 0 sin(0 10m {flo+fif})
vrfn rf_src_n 0 sin(0 -10m {flo+fif})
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
save v(rf_p) v(rf_n) v(if_p) v(if_n) i(vdd)
let settle = settle_s
let window = 5 / fif_hz
let stop = settle + window
tran $&max_step_s $&stop 0 $&max_step_s

meas tran idd avg i(vdd) from=$&settle to=$&stop
meas tran if_cm avg v(if_p) from=$&settle to=$&stop
let power = -idd * vdd_v * 1e3
echo "power_mw = $&power"
let if_cm_v = if_cm
echo "if_cm_v = $&if_cm_v"

let vrf = v(rf_p) - v(rf_n)
let vif = v(if_p) - v(if_n)
wrdata conv.txt vrf vif
let frf = flo_hz + fif_hz
echo "-frf $&frf -fif $&fif_hz" > tones.txt
.endc
.end
