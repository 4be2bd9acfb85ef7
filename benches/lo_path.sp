ronquad_iq lo path, quadrature and swing at the quad gates
* klu runs the extracted cores about 1.5 times faster
.option klu
.param flo=2.4e9
.param lo_v=0.6
.param edge=40p
.param cycles=40
.param window=4
.param max_step=10p
.csparam flo_hz={flo}
.csparam cycles_n={cycles}
.csparam window_n={window}
.csparam max_step_s={max_step}
.csparam vdd_v={vdd}
.include cells/ronquad_core.spice
.include cells/ronquad_iq.spice
.include benches/next_stage.spice

vdd vdd 0 {vdd}
vpd pd 0 0

* rf pins at rest
rrfp rf_p 0 50
rrfn rf_n 0 50

* lo, 2 lo_v peak-to-peak differential, 40 ps edges, 2 x 50 ohm
* each source starts at its mean, so the coupling networks need no settling after the operating point
vlop lo_src_p 0 pwl(0 {lo_v/2} {edge/2} {lo_v} {0.5/flo-edge/2} {lo_v} {0.5/flo+edge/2} 0 {1/flo-edge/2} 0 {1/flo} {lo_v/2}) r=0
vlon lo_src_n 0 pwl(0 {lo_v/2} {edge/2} 0 {0.5/flo-edge/2} 0 {0.5/flo+edge/2} {lo_v} {1/flo-edge/2} {lo_v} {1/flo} {lo_v/2}) r=0
rlop lo_src_p lo_p 50
rlon lo_src_n lo_n 50

xdut vdd 0 pd rf_p rf_n lo_p lo_n ifi_p ifi_n ifq_p ifq_n ronquad_iq

xnext_i ifi_p ifi_n 0 ronquad_next_stage
xnext_q ifq_p ifq_n 0 ronquad_next_stage

.control
save v(xdut.lgi_p) v(xdut.lgi_n) v(xdut.lgq_p) v(xdut.lgq_n) i(vdd)
let stop = cycles_n / flo_hz
let start = (cycles_n - window_n) / flo_hz
tran $&max_step_s $&stop $&start $&max_step_s

meas tran idd avg i(vdd) from=$&start to=$&stop
let power = -idd * vdd_v * 1e3
echo "power_mw = $&power"

let lo_i = v(xdut.lgi_p) - v(xdut.lgi_n)
let lo_q = v(xdut.lgq_p) - v(xdut.lgq_n)
wrdata lo.txt lo_i lo_q
echo "-flo $&flo_hz" > flo.txt
.endc
.end
