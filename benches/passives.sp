ronquad res_high_po strips and mim units at tt, width-specific resistor models beside the generic one
* kit.spice holds the .lib line of the library under test
.include kit.spice
.temp 27
.option num_threads=1

* 0.1 v across each strip, because the ngspice library's width-specific models
* have a voltage coefficient and read about 1% lower at 1 v

* xrs_p1 to xrs_n6 of ronquad_load
vw_sense w_sense 0 0.1
xw_sense w_sense 0 0 sky130_fd_pr__res_high_po_0p35 l=15.86
vg_sense g_sense 0 0.1
xg_sense g_sense 0 0 sky130_fd_pr__res_high_po w=0.35 l=15.86

* xr1 to xr5 of ronquad_cmfb
vw_divider w_divider 0 0.1
xw_divider w_divider 0 0 sky130_fd_pr__res_high_po_0p35 l=40
vg_divider g_divider 0 0.1
xg_divider g_divider 0 0 sky130_fd_pr__res_high_po w=0.35 l=40

* xrdeg of ronquad_cmfb
vw_cmfb_deg w_cmfb_deg 0 0.1
xw_cmfb_deg w_cmfb_deg 0 0 sky130_fd_pr__res_high_po_0p35 l=20
vg_cmfb_deg g_cmfb_deg 0 0.1
xg_cmfb_deg g_cmfb_deg 0 0 sky130_fd_pr__res_high_po w=0.35 l=20

* xrb_p and xrb_n of ronquad_rfin, xrb_p1 to xrb_n2 of ronquad_loin
vw_tie w_tie 0 0.1
xw_tie w_tie 0 0 sky130_fd_pr__res_high_po_0p69 l=15.5
vg_tie g_tie 0 0.1
xg_tie g_tie 0 0 sky130_fd_pr__res_high_po w=0.69 l=15.5

* xr_deg of ronquad_ref
vw_ref_deg w_ref_deg 0 0.1
xw_ref_deg w_ref_deg 0 0 sky130_fd_pr__res_high_po_1p41 l=28.37
vg_ref_deg g_ref_deg 0 0.1
xg_ref_deg g_ref_deg 0 0 sky130_fd_pr__res_high_po w=1.41 l=28.37

* xr_headroom of ronquad_bias
vw_headroom w_headroom 0 0.1
xw_headroom w_headroom 0 0 sky130_fd_pr__res_high_po_1p41 l=35.14
vg_headroom g_headroom 0 0.1
xg_headroom g_headroom 0 0 sky130_fd_pr__res_high_po w=1.41 l=35.14

* xr_headroom as layout/bias.tcl draws it, two strips in series
vw_headroom_drawn w_headroom_drawn 0 0.1
xw_headroom_drawn_a w_headroom_drawn w_headroom_mid 0 sky130_fd_pr__res_high_po_1p41 l=17.57
xw_headroom_drawn_b w_headroom_mid 0 0 sky130_fd_pr__res_high_po_1p41 l=17.57
vg_headroom_drawn g_headroom_drawn 0 0.1
xg_headroom_drawn_a g_headroom_drawn g_headroom_mid 0 sky130_fd_pr__res_high_po w=1.41 l=17.57
xg_headroom_drawn_b g_headroom_mid 0 0 sky130_fd_pr__res_high_po w=1.41 l=17.57

* xr_fold of ronquad_bias
vw_fold w_fold 0 0.1
xw_fold w_fold 0 0 sky130_fd_pr__res_high_po_1p41 l=42.76
vg_fold g_fold 0 0.1
xg_fold g_fold 0 0 sky130_fd_pr__res_high_po w=1.41 l=42.76

* xr_fold as drawn, two strips in series
vw_fold_drawn w_fold_drawn 0 0.1
xw_fold_drawn_a w_fold_drawn w_fold_mid 0 sky130_fd_pr__res_high_po_1p41 l=21.38
xw_fold_drawn_b w_fold_mid 0 0 sky130_fd_pr__res_high_po_1p41 l=21.38
vg_fold_drawn g_fold_drawn 0 0.1
xg_fold_drawn_a g_fold_drawn g_fold_mid 0 sky130_fd_pr__res_high_po w=1.41 l=21.38
xg_fold_drawn_b g_fold_mid 0 0 sky130_fd_pr__res_high_po w=1.41 l=21.38

* xrl_p1 to xrl_n2 of ronquad_load
vw_load w_load 0 0.1
xw_load w_load 0 0 sky130_fd_pr__res_high_po_5p73 l=14.58
vg_load g_load 0 0.1
xg_load g_load 0 0 sky130_fd_pr__res_high_po w=5.73 l=14.58

* xdeg_a to xdeg_d of ronquad_gm
vw_gm_deg w_gm_deg 0 0.1
xw_gm_deg w_gm_deg 0 0 sky130_fd_pr__res_high_po_5p73 l=1.54
vg_gm_deg g_gm_deg 0 0.1
xg_gm_deg g_gm_deg 0 0 sky130_fd_pr__res_high_po w=5.73 l=1.54

* xsdeg_pa to xsdeg_nb of ronquad_gm
vw_sink_deg w_sink_deg 0 0.1
xw_sink_deg w_sink_deg 0 0 sky130_fd_pr__res_high_po_5p73 l=2.24
vg_sink_deg g_sink_deg 0 0.1
xg_sink_deg g_sink_deg 0 0 sky130_fd_pr__res_high_po w=5.73 l=2.24

* xrs1_p to xrs1_n of ronquad_lopp
vw_shape_first w_shape_first 0 0.1
xw_shape_first w_shape_first 0 0 sky130_fd_pr__res_high_po_2p85 l=3.13
vg_shape_first g_shape_first 0 0.1
xg_shape_first g_shape_first 0 0 sky130_fd_pr__res_high_po w=2.85 l=3.13

* xrs2_p to xrs2_n of ronquad_lopp
vw_shape_second w_shape_second 0 0.1
xw_shape_second w_shape_second 0 0 sky130_fd_pr__res_high_po_2p85 l=7.5
vg_shape_second g_shape_second 0 0.1
xg_shape_second g_shape_second 0 0 sky130_fd_pr__res_high_po w=2.85 l=7.5

* xri_p to xrq_n of ronquad_lopp
vw_polyphase w_polyphase 0 0.1
xw_polyphase w_polyphase 0 0 sky130_fd_pr__res_high_po_5p73 l=34
vg_polyphase g_polyphase 0 0.1
xg_polyphase g_polyphase 0 0 sky130_fd_pr__res_high_po w=5.73 l=34

* xrl1 loads of ronquad_lobuf
vw_pair_load w_pair_load 0 0.1
xw_pair_load w_pair_load 0 0 sky130_fd_pr__res_high_po_0p69 l=18
vg_pair_load g_pair_load 0 0.1
xg_pair_load g_pair_load 0 0 sky130_fd_pr__res_high_po w=0.69 l=18

* xrt1 tails of ronquad_lobuf
vw_pair_tail w_pair_tail 0 0.1
xw_pair_tail w_pair_tail 0 0 sky130_fd_pr__res_high_po_1p41 l=20.5
vg_pair_tail g_pair_tail 0 0.1
xg_pair_tail g_pair_tail 0 0 sky130_fd_pr__res_high_po w=1.41 l=20.5

* xrf feedback resistors of ronquad_lobuf
vw_feedback w_feedback 0 0.1
xw_feedback w_feedback 0 0 sky130_fd_pr__res_high_po_0p35 l=80
vg_feedback g_feedback 0 0.1
xg_feedback g_feedback 0 0 sky130_fd_pr__res_high_po w=0.35 l=80

* xrb of ronquad_lobuf
vw_inverter_bias w_inverter_bias 0 0.1
xw_inverter_bias w_inverter_bias 0 0 sky130_fd_pr__res_high_po_0p35 l=15
vg_inverter_bias g_inverter_bias 0 0.1
xg_inverter_bias g_inverter_bias 0 0 sky130_fd_pr__res_high_po w=0.35 l=15

* xrv_in and xrv_out of ronquad_lobuf
vw_vcm_copy w_vcm_copy 0 0.1
xw_vcm_copy w_vcm_copy 0 0 sky130_fd_pr__res_high_po_0p35 l=10
vg_vcm_copy g_vcm_copy 0 0.1
xg_vcm_copy g_vcm_copy 0 0 sky130_fd_pr__res_high_po w=0.35 l=10

* xcc units of ronquad_rfin and ronquad_loin
vw_coupling w_coupling 0 0 ac 1
xw_coupling w_coupling 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* xcc_a to xcc_d of ronquad_cmfb
vw_compensation w_compensation 0 0 ac 1
xw_compensation w_compensation 0 sky130_fd_pr__cap_mim_m3_1 w=19.93 l=19.93

* xcs1 units of ronquad_lopp
vw_shape_first_cap w_shape_first_cap 0 0 ac 1
xw_shape_first_cap w_shape_first_cap 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* xcs2 units of ronquad_lopp
vw_shape_second_cap w_shape_second_cap 0 0 ac 1
xw_shape_second_cap w_shape_second_cap 0 sky130_fd_pr__cap_mim_m3_1 w=4.9 l=4.9

* xci and xcq units of ronquad_lopp
vw_polyphase_cap w_polyphase_cap 0 0 ac 1
xw_polyphase_cap w_polyphase_cap 0 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9

* input and inverter coupling units of ronquad_lobuf
vw_buffer_coupling w_buffer_coupling 0 0 ac 1
xw_buffer_coupling w_buffer_coupling 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* xcc units of ronquad_lobuf
vw_gate_coupling w_gate_coupling 0 0 ac 1
xw_gate_coupling w_gate_coupling 0 sky130_fd_pr__cap_mim_m3_1 w=2.9 l=2.9

* xcd units of ronquad_lobuf
vw_chain_decoupling w_chain_decoupling 0 0 ac 1
xw_chain_decoupling w_chain_decoupling 0 sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* xcb, xcv_in and xcv_out of ronquad_lobuf
vw_quiet w_quiet 0 0 ac 1
xw_quiet w_quiet 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.control
set num_threads=1
op
foreach row sense divider cmfb_deg tie ref_deg headroom headroom_drawn fold fold_drawn load gm_deg sink_deg shape_first shape_second polyphase pair_load pair_tail feedback inverter_bias vcm_copy
  let specific = -0.1 / i(vw_$row)
  let generic = -0.1 / i(vg_$row)
  let difference = 100 * (specific / generic - 1)
  echo "resistor $row $&specific $&generic $&difference"
  unlet specific generic difference
end

ac lin 1 1meg 1meg
foreach row coupling compensation shape_first_cap shape_second_cap polyphase_cap buffer_coupling gate_coupling chain_decoupling quiet
  let picofarad = abs(imag(i(vw_$row))) / (2 * pi * 1e6) * 1e12
  echo "capacitor $row $&picofarad"
  unlet picofarad
end
.endc
.end
