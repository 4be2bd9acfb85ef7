ronquad quad commutation and switched IF impedance under the bench LO
* klu runs the extracted blocks 1.5 times faster. .noise keeps the default solver, which klu breaks
.option klu
.param flo=2.4e9
.param fif=10e6
.param lo_v=0.6
.param drive=10m
.param test_current=10u
.param settle=20n
.param max_step=10p
.csparam max_step_s={max_step}
.csparam frf_hz={flo+fif}
.csparam fif_hz={fif}
.csparam stop_s={settle + 1 / fif}
.csparam test_amp={test_current}
.include benches/next_stage.spice

vdd vdd 0 {vdd}
vpd pd 0 0

xref vdd 0 pd pd_i en_i vbn vdd ronquad_ref
xbias vdd 0 pd_i en_i vbn vbp vcm_rf vcm_lo vbn_cm ronquad_bias
xcore vdd 0 g_p g_n lg_p lg_n if_p if_n vbp vsink vcm ronquad_core
xcmfb vdd 0 vcm vsink vbn_cm pd_i en_i ronquad_cmfb

* gate drive, drive peak differential, 50 ohm a side
vdrive drive_p vcm_rf dc 0 ac 0.5 sin(0 {drive/2} {flo+fif})
edrive drive_n vcm_rf drive_p vcm_rf -1
rgp drive_p g_p 50
rgn drive_n g_n 50

* bench lo around vcm_lo, 40 ps edges, 50 ohm a side
* the pulses hold their first levels at t = 0, so the ac run sees a frozen quad
vlop lo_src_p vcm_lo pulse({-lo_v/2} {lo_v/2} 0 40p 40p {0.5/flo-40p} {1/flo})
vlon lo_src_n vcm_lo pulse({lo_v/2} {-lo_v/2} 0 40p 40p {0.5/flo-40p} {1/flo})
rlop lo_src_p lg_p 50
rlon lo_src_n lg_n 50

* if current probes, open at dc and a short at f_if and f_rf
vprobe_p if_p probe_p 0
vprobe_n if_n probe_n 0
cprobe_p probe_p 0 1u
cprobe_n probe_n 0 1u

* differential test current into if_p, off until the impedance run
itest if_n if_p dc 0 sin(0 0 {fif})

xnext if_p if_n 0 ronquad_next_stage

.control
save g_p g_n if_p if_n vprobe_p#branch vprobe_n#branch

* frozen rf current from the same drive
ac lin 1 $&frf_hz $&frf_hz
let frozen = mag((i(vprobe_p) - i(vprobe_n)) / 2 / (v(g_p) - v(g_n)))
echo "frozen_s = $&frozen"

* if current with the quad switching
* 20 ns is ample, because the first if cycle already reads within 0.01% of
* the third at every corner, with no coupling network in the deck
tran $&max_step_s $&stop_s 0 $&max_step_s
let x = v(g_p) - v(g_n)
let i_if = (i(vprobe_p) - i(vprobe_n)) / 2
wrdata commutation.txt x i_if

* if impedance with the quad switching, probes lifted and the drive quiet
alter cprobe_p c = 1e-18
alter cprobe_n c = 1e-18
alter @vdrive[sin] = [ 0 0 $&frf_hz ]
alter @itest[sin] = [ 0 $&test_amp $&fif_hz ]
tran $&max_step_s $&stop_s 0 $&max_step_s
let v_if = v(if_p) - v(if_n)
wrdata impedance.txt v_if
echo "test_current_a = $&test_amp"
echo "stop_s = $&stop_s"
.endc
.end
