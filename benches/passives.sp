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

* xcc units of ronquad_rfin and ronquad_loin
vw_coupling w_coupling 0 0 ac 1
xw_coupling w_coupling 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* xcc_a to xcc_d of ronquad_cmfb
vw_compensation w_compensation 0 0 ac 1
xw_compensation w_compensation 0 sky130_fd_pr__cap_mim_m3_1 w=19.93 l=19.93

.control
set num_threads=1
op
foreach row sense divider cmfb_deg tie ref_deg headroom headroom_drawn fold fold_drawn load gm_deg sink_deg
  let specific = -0.1 / i(vw_$row)
  let generic = -0.1 / i(vg_$row)
  let difference = 100 * (specific / generic - 1)
  echo "resistor $row $&specific $&generic $&difference"
  unlet specific generic difference
end

ac lin 1 1meg 1meg
foreach row coupling compensation
  let picofarad = abs(imag(i(vw_$row))) / (2 * pi * 1e6) * 1e12
  echo "capacitor $row $&picofarad"
  unlet picofarad
end
.endc
.end
