ronquad_iq reference start-up from a supply ramp and from power-down
* klu runs the extracted blocks 1.5 times faster. .noise keeps the default solver, which klu breaks
.option klu
.include cells/ronquad_core.spice
.include benches/next_stage.spice
.csparam vdd_v={vdd}
.param iref_design_ua=0
.csparam iref_given_ua={iref_design_ua}

* slow and fast supply ramps with pd low, and a pd release 2 us after a
* ramp with pd high, which holds the reference in its zero-current state
vdd_slow vdd_slow 0 pwl(0 0 10u {vdd})
vdd_fast vdd_fast 0 pwl(0 0 100n {vdd})
vdd_wake vdd_wake 0 pwl(0 0 100n {vdd})
vpd_low pd_low 0 0
vpd_wake pd_wake 0 pwl(0 0 100n {vdd} 2u {vdd} 2.0001u 0)

rrf 0 rf 50
vlop lo_src_p 0 0.6
rlop lo_src_p lo_p 50
rlon 0 lo_n 50

* the start-up branch has a supply pin of its own, so its current is read
* from a meter source; the reference current is read from the drop across
* xr_deg, whose value at the corner comes from a copy of it in the bench
.subckt startup_mixer vdd vss start rf lo_p lo_n ifi_p ifi_n ifq_p ifq_n pd
xref vdd vss pd pd_i en_i vbn start ronquad_ref
xbias vdd vss pd_i en_i vbn vbp vcm_rf vcm_lo vbn_cm ronquad_bias
xrfin vss rf rf g_p g_n vcm_rf ronquad_rfin
xloin vss lo_p lo_n lg_p lg_n vcm_lo ronquad_loin
xlopp vss lg_p lg_n ppi_p ppi_n ppq_p ppq_n ronquad_lopp
xlobuf vdd vss pd_i en_i vcm_lo ppi_p ppi_n ppq_p ppq_n lgi_p lgi_n lgq_p lgq_n ronquad_lobuf
xcore_i vdd vss g_p g_n lgi_p lgi_n ifi_p ifi_n vbp vsink_i vcm_i ronquad_core
xcmfb_i vdd vss vcm_i vsink_i vbn_cm pd_i en_i ronquad_cmfb
xcore_q vdd vss g_p g_n lgq_p lgq_n ifq_p ifq_n vbp vsink_q vcm_q ronquad_core
xcmfb_q vdd vss vcm_q vsink_q vbn_cm pd_i en_i ronquad_cmfb
.ends startup_mixer

vstart_slow vdd_slow start_slow 0
vstart_fast vdd_fast start_fast 0
vstart_wake vdd_wake start_wake 0
xslow vdd_slow 0 start_slow rf lo_p lo_n ifi_p_slow ifi_n_slow ifq_p_slow ifq_n_slow pd_low startup_mixer
xfast vdd_fast 0 start_fast rf lo_p lo_n ifi_p_fast ifi_n_fast ifq_p_fast ifq_n_fast pd_low startup_mixer
xwake vdd_wake 0 start_wake rf lo_p lo_n ifi_p_wake ifi_n_wake ifq_p_wake ifq_n_wake pd_wake startup_mixer
xnext_i_slow ifi_p_slow ifi_n_slow 0 ronquad_next_stage
xnext_q_slow ifq_p_slow ifq_n_slow 0 ronquad_next_stage
xnext_i_fast ifi_p_fast ifi_n_fast 0 ronquad_next_stage
xnext_q_fast ifq_p_fast ifq_n_fast 0 ronquad_next_stage
xnext_i_wake ifi_p_wake ifi_n_wake 0 ronquad_next_stage
xnext_q_wake ifq_p_wake ifq_n_wake 0 ronquad_next_stage

* copy of xr_deg, same model and length, at 10 uA
.param r_deg_l=28.37
imeter 0 meter 10u
xr_meter meter 0 0 sky130_fd_pr__res_high_po_1p41 l={r_deg_l}

* temperature readout, not part of the circuit
btemp temp_c 0 v=temper

.control
save v(temp_c) v(meter) i(vstart_slow) i(vstart_fast)
save v(xslow.xref.top_b) v(xslow.xref.source_b) v(xfast.xref.top_b) v(xfast.xref.source_b)
save v(xwake.xref.top_b) v(xwake.xref.source_b)
tran 1n 13u 0 2n uic

let last = length(v(meter)) - 1
let r_deg = v(meter)[last] / 10u
let ref_slow = (v(xslow.xref.top_b) - v(xslow.xref.source_b)) / r_deg
let ref_fast = (v(xfast.xref.top_b) - v(xfast.xref.source_b)) / r_deg
let ref_wake = (v(xwake.xref.top_b) - v(xwake.xref.source_b)) / r_deg
let final_slow = ref_slow[last]
let final_fast = ref_fast[last]
let final_wake = ref_wake[last]
let final_slow_ua = 1e6 * final_slow
let final_fast_ua = 1e6 * final_fast
let final_wake_ua = 1e6 * final_wake
echo "iref_slow_ua = $&final_slow_ua"
echo "iref_fast_ua = $&final_fast_ua"
echo "iref_wake_ua = $&final_wake_ua"

* start-up branch supply after start, the larger of the two ramps
let branch_slow = abs(i(vstart_slow))
let branch_fast = abs(i(vstart_fast))
let branch_ua = 1e6 * branch_slow[last]
if branch_fast[last] > branch_slow[last]
  let branch_ua = 1e6 * branch_fast[last]
end
echo "branch_ua = $&branch_ua"

* settled means within 2% of the final current, counted from the ramp end
* or from the release
let band_slow = abs(ref_slow - final_slow) - 0.02 * final_slow
let band_fast = abs(ref_fast - final_fast) - 0.02 * final_fast
let band_wake = abs(ref_wake - final_wake) - 0.02 * final_wake
meas tran last_slow when band_slow=0 cross=last
meas tran last_fast when band_fast=0 cross=last
meas tran last_wake when band_wake=0 cross=last
let settle_slow = last_slow - 10u
let settle_fast = last_fast - 100n
let settle_wake = last_wake - 2u
let restart_ns = 1e9 * settle_wake
echo "restart_ns = $&restart_ns"
let settle = 0
if settle_slow > settle
  let settle = settle_slow
end
if settle_fast > settle
  let settle = settle_fast
end
if settle_wake > settle
  let settle = settle_wake
end
let settle = 1e9 * settle

* design current of the constant-gm reference at each corner of the
* specification, from this design's own runs. A corner that gives
* iref_design_ua in uA overrides the table, and anywhere else the deck
* has none, so no figure is printed there
let kelvin = v(temp_c)[0] + 273.15
let design = 0
if kelvin > 290 & kelvin < 310
  let design = 21.3u
end
if kelvin > 223 & kelvin < 243
  let design = 12.3u
end
if kelvin > 348 & kelvin < 368
  let design = 35.2u
end
if iref_given_ua > 0
  let design = 1e-6 * iref_given_ua
end
let design_ua = 1e6 * design
echo "iref_design_ua = $&design_ua"

* a dead or runaway reference gives no figure
let low = 0.5 * design
let high = 1.5 * design
if final_slow > low & final_slow < high & final_fast > low & final_fast < high & final_wake > low & final_wake < high
  echo "settle_ns = $&settle"
else
  echo "reference current outside 0.5 to 1.5 times its design value"
end
.endc
.end
