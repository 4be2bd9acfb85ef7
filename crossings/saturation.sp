ronquad saturation margins of the current sources, lo frozen
.include cells/ronquad_core.spice
.include benches/next_stage.spice
.csparam vdd_v={vdd}
.param iref_design_ua=0
.csparam iref_given_ua={iref_design_ua}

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

* temperature readout, not part of the circuit
btemp temp_c 0 v=temper

.control
op

* design current of the reference, as in benches/startup.sp
let kelvin = v(temp_c) + 273.15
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

let iref = @m.xref.xm_n2.msky130_fd_pr__nfet_01v8[id]
let iref_ua = 1e6 * iref
let if_cm = (v(if_p) + v(if_n)) / 2

* tails and folding sinks
let tail_p = abs(@m.xcore.xgm.xtail_p.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcore.xgm.xtail_p.msky130_fd_pr__pfet_01v8[vdsat])
let tail_n = abs(@m.xcore.xgm.xtail_n.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcore.xgm.xtail_n.msky130_fd_pr__pfet_01v8[vdsat])
let sink_p = abs(@m.xcore.xgm.xsink_p.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcore.xgm.xsink_p.msky130_fd_pr__nfet_01v8[vdsat])
let sink_n = abs(@m.xcore.xgm.xsink_n.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcore.xgm.xsink_n.msky130_fd_pr__nfet_01v8[vdsat])

* bias mirror outputs
let sink_bp = abs(@m.xbias.xm_sink_bp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xbias.xm_sink_bp.msky130_fd_pr__nfet_01v8[vdsat])
let sink_rf = abs(@m.xbias.xm_sink_rf.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xbias.xm_sink_rf.msky130_fd_pr__nfet_01v8[vdsat])
let sink_gp = abs(@m.xbias.xm_sink_gp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xbias.xm_sink_gp.msky130_fd_pr__nfet_01v8[vdsat])
let cm_feed = abs(@m.xbias.xm_cm_feed.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbias.xm_cm_feed.msky130_fd_pr__pfet_01v8[vdsat])
let lo_feed = abs(@m.xbias.xm_lo_feed.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbias.xm_lo_feed.msky130_fd_pr__pfet_01v8[vdsat])
let tail_copy = abs(@m.xbias.xm_tail_copy.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbias.xm_tail_copy.msky130_fd_pr__pfet_01v8[vdsat])

* cmfb tails and mirror output
let cmfb_t1 = abs(@m.xcmfb.xt1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcmfb.xt1.msky130_fd_pr__nfet_01v8[vdsat])
let cmfb_t2 = abs(@m.xcmfb.xt2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcmfb.xt2.msky130_fd_pr__nfet_01v8[vdsat])
let cmfb_m4 = abs(@m.xcmfb.xm4.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcmfb.xm4.msky130_fd_pr__pfet_01v8[vdsat])

* nodes
let tail_sd_p = v(vdd) - v(xcore.xgm.source_p)
let tail_sd_n = v(vdd) - v(xcore.xgm.source_n)
let fold_p = v(xcore.fold_p)
let fold_n = v(xcore.fold_n)
let vcm_rf_v = v(vcm_rf)
let headroom_lo = v(vdd) - v(vcm_lo)

* a collapsed operating point must give no figure
let low = 0.5 * design
let high = 1.5 * design
let cm_low = 0.4 * vdd_v
let cm_high = 0.8 * vdd_v
if iref > low & iref < high & if_cm > cm_low & if_cm < cm_high
  echo "tail_p_margin_v = $&tail_p"
  echo "tail_n_margin_v = $&tail_n"
  echo "sink_p_margin_v = $&sink_p"
  echo "sink_n_margin_v = $&sink_n"
  echo "m_sink_bp_margin_v = $&sink_bp"
  echo "m_sink_rf_margin_v = $&sink_rf"
  echo "m_sink_gp_margin_v = $&sink_gp"
  echo "m_cm_feed_margin_v = $&cm_feed"
  echo "m_lo_feed_margin_v = $&lo_feed"
  echo "m_tail_copy_margin_v = $&tail_copy"
  echo "cmfb_t1_margin_v = $&cmfb_t1"
  echo "cmfb_t2_margin_v = $&cmfb_t2"
  echo "cmfb_m4_margin_v = $&cmfb_m4"
  echo "tail_sd_p_v = $&tail_sd_p"
  echo "tail_sd_n_v = $&tail_sd_n"
  echo "fold_p_v = $&fold_p"
  echo "fold_n_v = $&fold_n"
  echo "vcm_rf_v = $&vcm_rf_v"
  echo "vdd_minus_vcm_lo_v = $&headroom_lo"
  echo "if_cm_v = $&if_cm"
  echo "iref_ua = $&iref_ua"
else
  let design_ua = 1e6 * design
  echo "collapsed operating point, reference and design current in uA, if common mode in V: $&iref_ua $&design_ua $&if_cm"
end
.endc
.end
