ronquad_iq common-mode loop gains at the sink gates of both paths
.include cells/ronquad_core.spice
.include benches/next_stage.spice

vdd vdd 0 {vdd}
vpd pd 0 0

xref vdd 0 pd pd_i en_i vbn vdd ronquad_ref
xbias vdd 0 pd_i en_i vbn vbp vcm_rf vcm_lo vbn_cm ronquad_bias
xrfin 0 rf_p rf_n g_p g_n vcm_rf ronquad_rfin
xloin 0 lo_p lo_n lg_p lg_n vcm_lo ronquad_loin
xlopp 0 lg_p lg_n ppi_p ppi_n ppq_p ppq_n ronquad_lopp
xlobuf vdd 0 pd_i en_i vcm_lo ppi_p ppi_n ppq_p ppq_n lgi_p lgi_n lgq_p lgq_n ronquad_lobuf
xcore_i vdd 0 g_p g_n lgi_p lgi_n ifi_p ifi_n vbp sink_gate_i vcm_i ronquad_core
xcmfb_i vdd 0 vcm_i amp_out_i vbn_cm pd_i en_i ronquad_cmfb
xcore_q vdd 0 g_p g_n lgq_p lgq_n ifq_p ifq_n vbp sink_gate_q vcm_q ronquad_core
xcmfb_q vdd 0 vcm_q amp_out_q vbn_cm pd_i en_i ronquad_cmfb

* middlebrook probes between each amplifier output and its sink gates
vprobe_i sink_gate_i amp_out_i dc 0 ac 1
iprobe_i 0 amp_out_i dc 0 ac 0
vprobe_q sink_gate_q amp_out_q dc 0 ac 0
iprobe_q 0 amp_out_q dc 0 ac 0

* rf and lo pins idle on the bench's 50 ohm, so the quad gates sit at the
* lo buffers' own operating point
rrfp rf_p 0 50
rrfn rf_n 0 50
rlop lo_p 0 50
rlon lo_n 0 50

xnext_i ifi_p ifi_n 0 ronquad_next_stage
xnext_q ifq_p ifq_n 0 ronquad_next_stage

.control
* i path, voltage then current injection
ac dec 40 10k 10g
let tv_i = -v(amp_out_i) / v(sink_gate_i)
alter vprobe_i ac = 0
alter iprobe_i ac = 1
ac dec 40 10k 10g
let ti_i = -(1 + i(vprobe_i)) / i(vprobe_i)

* q path, with the i probe at rest
alter iprobe_i ac = 0
alter vprobe_q ac = 1
ac dec 40 10k 10g
let tv_q = -v(amp_out_q) / v(sink_gate_q)
alter vprobe_q ac = 0
alter iprobe_q ac = 1
ac dec 40 10k 10g
let ti_q = -(1 + i(vprobe_q)) / i(vprobe_q)

let loop_i = (ac1.tv_i * ac2.ti_i - 1) / (ac1.tv_i + ac2.ti_i + 2)
let loop_q = (ac3.tv_q * ti_q - 1) / (ac3.tv_q + ti_q + 2)
let loop_i_mag = mag(loop_i)
let loop_q_mag = mag(loop_q)
let loop_i_phase = 180 / pi * cph(loop_i)
let loop_q_phase = 180 / pi * cph(loop_q)
let dc_gain_i_db = 20 * log10(loop_i_mag[0])
let dc_gain_q_db = 20 * log10(loop_q_mag[0])
echo "dc_loop_gain_i_db = $&dc_gain_i_db"
echo "dc_loop_gain_q_db = $&dc_gain_q_db"

* the phase must start near 0 deg, or the loop feeds back positively
if real(loop_i[0]) > 1
  meas ac unity_i_hz when loop_i_mag=1 fall=1
  meas ac phase_at_unity_i find loop_i_phase at=unity_i_hz
  let margin_i = 180 + phase_at_unity_i
  let unity_i_mhz = unity_i_hz / 1e6
  echo "unity_i_mhz = $&unity_i_mhz"
  echo "phase_margin_i_deg = $&margin_i"
else
  echo "i loop gain at 10 kHz is not above 1 with positive sign"
end
if real(loop_q[0]) > 1
  meas ac unity_q_hz when loop_q_mag=1 fall=1
  meas ac phase_at_unity_q find loop_q_phase at=unity_q_hz
  let margin_q = 180 + phase_at_unity_q
  let unity_q_mhz = unity_q_hz / 1e6
  echo "unity_q_mhz = $&unity_q_mhz"
  echo "phase_margin_q_deg = $&margin_q"
else
  echo "q loop gain at 10 kHz is not above 1 with positive sign"
end
.endc
.end
