ronquad_iq gains, image rejection and supply power
* klu runs the extracted blocks 1.5 times faster. .noise keeps the default solver, which klu breaks
.option klu
.param flo=2.4e9
.param fif=10e6
.param lo_v=0.6
* a 15 ps cap reads the irr 0.9 dB and a 20 ps one 4.2 dB over a 10 ps one
* at tt. the lo starts from its mean, so the coupling networks start settled,
* and 50 ns of settling reads the gains as 200 ns within 0.002 dB at every corner.
* one if cycle is coherent (240 lo and 241 rf cycles) and reads as two
.param max_step=10p
.param settle=50n
.param cycles=1
.csparam flo_hz={flo}
.csparam max_step_s={max_step}
.csparam settle_s={settle}
.csparam fif_hz={fif}
.csparam cycles_n={cycles}
.csparam vdd_v={vdd}
.include cells/ronquad_core.spice
.include cells/ronquad_iq.spice
.include benches/next_stage.spice

vdd vdd 0 {vdd}
vpd pd 0 0

* rf at f_lo + f_if, so the wanted tone lands at +f_if in i + jq
vrfp rf_src_p 0 sin(0 10m {flo+fif})
vrfn rf_src_n 0 sin(0 -10m {flo+fif})
rrfp rf_src_p rf_p 50
rrfn rf_src_n rf_n 50

* lo, 2 lo_v peak-to-peak differential, 40 ps edges, 2 x 50 ohm, from the middle of an edge
vlop lo_src_p 0 pwl(0 {lo_v/2} 20p {lo_v} {0.5/flo-20p} {lo_v} {0.5/flo+20p} 0 {1/flo-20p} 0 {1/flo} {lo_v/2}) r=0
vlon lo_src_n 0 pwl(0 {lo_v/2} 20p 0 {0.5/flo-20p} 0 {0.5/flo+20p} {lo_v} {1/flo-20p} {lo_v} {1/flo} {lo_v/2}) r=0
rlop lo_src_p lo_p 50
rlon lo_src_n lo_n 50

xdut vdd 0 pd rf_p rf_n lo_p lo_n ifi_p ifi_n ifq_p ifq_n ronquad_iq

xnext_i ifi_p ifi_n 0 ronquad_next_stage
xnext_q ifq_p ifq_n 0 ronquad_next_stage

.control
save v(rf_p) v(rf_n) v(ifi_p) v(ifi_n) v(ifq_p) v(ifq_n) i(vdd)
let settle = settle_s
let window = cycles_n / fif_hz
let stop = settle + window
tran $&max_step_s $&stop 0 $&max_step_s

meas tran idd avg i(vdd) from=$&settle to=$&stop
let power = -idd * vdd_v * 1e3
echo "power_mw = $&power"

let vrf = v(rf_p) - v(rf_n)
let vi = v(ifi_p) - v(ifi_n)
let vq = v(ifq_p) - v(ifq_n)
wrdata iq.txt vrf vi vq
let frf = flo_hz + fif_hz
echo "-frf $&frf -fif $&fif_hz -settle $&settle -cycles $&cycles_n" > tones.txt
.endc
.end
