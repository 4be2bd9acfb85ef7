ronquad frozen-quad RF transconductance, IF impedance and supply current
.param flo=2.4e9
.param fif=10e6
.param lo_v=0.6
.csparam frf_hz={flo+fif}
.csparam fif_hz={fif}
.csparam lo_half={lo_v/2}
.csparam vdd_v={vdd}
.include benches/next_stage.spice

vdd vdd 0 {vdd}
vpd pd 0 0

xref vdd 0 pd pd_i en_i vbn vdd ronquad_ref
xbias vdd 0 pd_i en_i vbn vbp vcm_rf vcm_lo vbn_cm ronquad_bias
xrfin 0 rf_p rf_n g_p g_n vcm_rf ronquad_rfin
xcore vdd 0 g_p g_n lg_p lg_n if_p if_n vbp vsink vcm ronquad_core
xcmfb vdd 0 vcm vsink vbn_cm pd_i en_i ronquad_cmfb

* rf, 100 ohm differential
vrfp rf_src_p 0 dc 0 ac 0.5
vrfn rf_src_n 0 dc 0 ac 0.5 180
rrfp rf_src_p rf_p 50
rrfn rf_src_n rf_n 50

* lo frozen at vcm_lo +-lo_v/2 through 50 ohm
vlop lo_src_p vcm_lo {lo_v/2}
vlon lo_src_n vcm_lo {-lo_v/2}
rlop lo_src_p lg_p 50
rlon lo_src_n lg_n 50

* if current probes
* 1 uF is open at dc, so the operating point is untouched, and a short at f_rf
vprobe_p if_p probe_p 0
vprobe_n if_n probe_n 0
cprobe_p probe_p 0 1u
cprobe_n probe_n 0 1u

* differential test current into if_p, out of if_n
itest if_n if_p dc 0 ac 0

xnext if_p if_n 0 ronquad_next_stage

.control
save all
op
let idd_on = -i(vdd)
let if_cm = (v(if_p) + v(if_n)) / 2
echo "idd_on_a = $&idd_on"
echo "if_cm_v = $&if_cm"

* rf current into the shorted if nodes, each frozen state
ac lin 1 $&frf_hz $&frf_hz
let vrf = v(rf_p) - v(rf_n)
let g_i = mag((i(vprobe_p) - i(vprobe_n)) / 2 / vrf)
let alpha = mag((v(g_p) - v(g_n)) / vrf)
echo "g_i_a_s = $&g_i"
echo "alpha_a = $&alpha"
alter vlop dc = -$&lo_half
alter vlon dc = $&lo_half
ac lin 1 $&frf_hz $&frf_hz
let vrf = v(rf_p) - v(rf_n)
let g_i = mag((i(vprobe_p) - i(vprobe_n)) / 2 / vrf)
let alpha = mag((v(g_p) - v(g_n)) / vrf)
echo "g_i_b_s = $&g_i"
echo "alpha_b = $&alpha"

* if impedance with the probes lifted and the rf quiet
alter cprobe_p c = 1e-18
alter cprobe_n c = 1e-18
alter vrfp ac = 0
alter vrfn ac = 0
alter itest ac = 1
ac lin 1 $&fif_hz $&fif_hz
let z_if = mag(v(if_p) - v(if_n))
echo "z_if_b_ohm = $&z_if"
ac dec 50 100k 10g
let z_mag = mag(v(if_p) - v(if_n))
let z_edge = z_mag[0] / sqrt(2)
meas ac pole_b_hz when z_mag=z_edge fall=1
echo "f_pole_b_hz = $&pole_b_hz"
alter vlop dc = $&lo_half
alter vlon dc = -$&lo_half
ac lin 1 $&fif_hz $&fif_hz
let z_if = mag(v(if_p) - v(if_n))
echo "z_if_a_ohm = $&z_if"
ac dec 50 100k 10g
let z_mag = mag(v(if_p) - v(if_n))
let z_edge = z_mag[0] / sqrt(2)
meas ac pole_a_hz when z_mag=z_edge fall=1
echo "f_pole_a_hz = $&pole_a_hz"
.endc
.end
