ronquad two-tone intermodulation with the lo switching, gate nets driven
* klu runs the extracted blocks 1.5 times faster
.option klu
.param flo=2.4e9
.param fif=10e6
.param fspace=1e6
.param lo_v=0.6
* peak differential emf of each tone at the gate nets
.param tone_v=42m
* 1 shorts the if nodes through 1 uF probes, 0 leaves them to the loads
.param short_if=0
.param max_step=40p
.param settle=200n
.csparam flo_hz={flo}
.csparam f1_hz={flo+fif}
.csparam f2_hz={flo+fif+fspace}
.csparam window_s={1/fspace}
.csparam tone_v_v={tone_v}
.csparam short_if_on={short_if}
.csparam max_step_s={max_step}
.csparam settle_s={settle}
.include cells/ronquad_core.spice
.include benches/next_stage.spice

vdd vdd 0 {vdd}
vpd pd 0 0

* ronquad without its rf coupling network
xref vdd 0 pd pd_i en_i vbn vdd ronquad_ref
xbias vdd 0 pd_i en_i vbn vbp vcm_rf vcm_lo vbn_cm ronquad_bias
xloin 0 lo_p lo_n lg_p lg_n vcm_lo ronquad_loin
xcore vdd 0 g_p g_n lg_p lg_n if_p if_n vbp vsink vcm ronquad_core
xcmfb vdd 0 vcm vsink vbn_cm pd_i en_i ronquad_cmfb

* two tones in series on each side around vcm_rf, 50 ohm a side
vgp1 drive_p drive_mid_p sin(0 {tone_v/2} {flo+fif})
vgp2 drive_mid_p vcm_rf sin(0 {tone_v/2} {flo+fif+fspace})
vgn1 drive_n drive_mid_n sin(0 {-tone_v/2} {flo+fif})
vgn2 drive_mid_n vcm_rf sin(0 {-tone_v/2} {flo+fif+fspace})
rgp drive_p g_p 50
rgn drive_n g_n 50

* lo, 2 lo_v peak-to-peak differential (1.2 V), 40 ps edges, 2 x 50 ohm
vlop lo_src_p 0 pulse(0 {lo_v} 0 40p 40p {0.5/flo-40p} {1/flo})
vlon lo_src_n 0 pulse({lo_v} 0 0 40p 40p {0.5/flo-40p} {1/flo})
rlop lo_src_p lo_p 50
rlon lo_src_n lo_n 50

* if current probes, open at dc
vprobe_p if_p probe_p 0
vprobe_n if_n probe_n 0
cprobe_p probe_p 0 {1e-18 + short_if * 1u}
cprobe_n probe_n 0 {1e-18 + short_if * 1u}

xnext if_p if_n 0 ronquad_next_stage

.control
save v(drive_p) v(drive_n) v(g_p) v(g_n) v(if_p) v(if_n) i(vprobe_p) i(vprobe_n)
let stop = settle_s + window_s
tran $&max_step_s $&stop 0 $&max_step_s

* a shorted run reads the if current times 1 kohm, so its levels are
* not those of the loaded mixer and only iip3_dbm carries over
let vsrc = v(drive_p) - v(drive_n)
let vgate = v(g_p) - v(g_n)
let output = v(if_p) - v(if_n)
if short_if_on > 0.5
  let output = 1000 * (i(vprobe_p) - i(vprobe_n))
end
wrdata two_tone.txt vsrc vgate output
echo "-flo $&flo_hz -f1 $&f1_hz -f2 $&f2_hz -window $&window_s -emf $&tone_v_v" > tones.txt
.endc
.end
