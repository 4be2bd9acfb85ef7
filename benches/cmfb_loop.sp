ronquad common-mode loop gain at the sink gates
.include cells/ronquad_core.spice
.include benches/next_stage.spice

vdd vdd 0 {vdd}
vpd pd 0 0

xref vdd 0 pd pd_i en_i vbn vdd ronquad_ref
xbias vdd 0 pd_i en_i vbn vbp vcm_rf vcm_lo vbn_cm ronquad_bias
xcore vdd 0 g_p g_n lg_p lg_n if_p if_n vbp sink_gate vcm ronquad_core
xcmfb vdd 0 vcm amp_out vbn_cm pd_i en_i ronquad_cmfb

* middlebrook probe between the amplifier output and the sink gates
vprobe sink_gate amp_out dc 0 ac 1
iprobe 0 amp_out dc 0 ac 0

rgp vcm_rf g_p 50
rgn vcm_rf g_n 50
vlop lo_src_p vcm_lo 0.3
vlon lo_src_n vcm_lo -0.3
rlop lo_src_p lg_p 50
rlon lo_src_n lg_n 50

xnext if_p if_n 0 ronquad_next_stage

.control
ac dec 40 10k 10g
let tv = -v(amp_out) / v(sink_gate)
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 40 10k 10g
let ti = -(1 + i(vprobe)) / i(vprobe)
let loop = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let loop_mag = mag(loop)
let loop_phase = 180 / pi * cph(loop)
let dc_gain_db = 20 * log10(loop_mag[0])
echo "dc_loop_gain_db = $&dc_gain_db"

* the phase must start near 0 deg, or the loop feeds back positively
if real(loop[0]) > 1
  meas ac unity_hz when loop_mag=1 fall=1
  meas ac phase_at_unity find loop_phase at=unity_hz
  let margin = 180 + phase_at_unity
  let unity_mhz = unity_hz / 1e6
  echo "unity_mhz = $&unity_mhz"
  echo "phase_margin_deg = $&margin"
else
  echo "loop gain at 10 kHz is not above 1 with positive sign"
end
.endc
.end
