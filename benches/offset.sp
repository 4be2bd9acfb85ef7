ronquad IF offset, mean of the two frozen LO states
.include cells/ronquad_core.spice
.include benches/next_stage.spice
.csparam vdd_v={vdd}

vdd vdd 0 {vdd}
vpd pd 0 0

xref vdd 0 pd pd_i en_i vbn vdd ronquad_ref
xbias vdd 0 pd_i en_i vbn vbp vcm_rf vcm_lo vbn_cm ronquad_bias
xcore vdd 0 g_p g_n lg_p lg_n if_p if_n vbp vsink vcm ronquad_core
xcmfb vdd 0 vcm vsink vbn_cm pd_i en_i ronquad_cmfb

* no rf, gates held at vcm_rf through 50 ohm
rgp vcm_rf g_p 50
rgn vcm_rf g_n 50

* lo frozen at vcm_lo +-0.3 V through 50 ohm
vlop lo_src_p vcm_lo 0.3
vlon lo_src_n vcm_lo -0.3
rlop lo_src_p lg_p 50
rlon lo_src_n lg_n 50

xnext if_p if_n 0 ronquad_next_stage

.control
op
let state_a = v(if_p) - v(if_n)
let cm_a = (v(if_p) + v(if_n)) / 2
alter vlop dc = -0.3
alter vlon dc = 0.3
op
let state_b = v(if_p) - v(if_n)
let cm_b = (v(if_p) + v(if_n)) / 2

* a collapsed operating point must give no figure
let state_a = op1.state_a
let cm_a = op1.cm_a
let cm_low = 0.4 * vdd_v
let cm_high = 0.8 * vdd_v
if cm_a > cm_low & cm_a < cm_high & cm_b > cm_low & cm_b < cm_high
  let offset = 1e3 * (state_a + state_b) / 2
  let state_a_mv = 1e3 * state_a
  let state_b_mv = 1e3 * state_b
  echo "state_a_mv = $&state_a_mv"
  echo "state_b_mv = $&state_b_mv"
  echo "offset_mv = $&offset"
else
  echo "if common mode out of range: $&cm_a $&cm_b"
end
.endc
.end
