.subckt ronquad_lobuf vdd vss pd_i en_i vcm_lo ppi_p ppi_n ppq_p ppq_n lgi_p lgi_n lgq_p lgq_n

* i limiting amplifier
* one ac-coupled pair, then three biased inverters for each output
xhead_i vdd_i pd_i vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ pd_i header of the pair
xfoot_i vss_i en_i vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ en_i footer, the second off device of every stack
xcin1_ip a1_ip ppi_p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ 50 ff, 2 ns with the 40 kohm tie
xtie1_ip a1_ip vcm_in vss sky130_fd_pr__res_high_po_0p35 l=40 $ gates sit at vcm_lo like the quad
xm1_ip o1_in a1_ip t1_i vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 50 ua a side at tt, the quad density
xrl1_ip vdd_i o1_ip vss sky130_fd_pr__res_high_po_0p69 l=18 $ a narrow load for less capacitance at the inverter gates
xcin1_in a1_in ppi_n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xtie1_in a1_in vcm_in vss sky130_fd_pr__res_high_po_0p35 l=40
xm1_in o1_ip a1_in t1_i vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrl1_in vdd_i o1_in vss sky130_fd_pr__res_high_po_0p69 l=18
xrt1_i t1_i vss_i vss sky130_fd_pr__res_high_po_1p41 l=20.5 $ tail from the 0.5 v that vcm_lo leaves at the sources

* i p driver
xhead_i_p vdd_i_p pd_i vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ one header and footer per chain keeps the four chains alike
xfoot_i_p vss_i_p en_i vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xcd_i_p vdd_i_p vss_i_p sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 470 ff holds the chain supply through each edge
xcn1_i_p gn1_i_p o1_in sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ nfet and pfet gates coupled apart, so each takes its own bias
xtn1_i_p gn1_i_p nb vss sky130_fd_pr__res_high_po_0p35 l=40 $ nfet gate at the shared bias, so the inverter carries a set current at every corner
xcp1_i_p gp1_i_p o1_in sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xrf1_i_p gp1_i_p d1_i_p vss sky130_fd_pr__res_high_po_0p35 l=80 $ pfet gate self-biased from the output, so the pfet matches the nfet current
xn1_i_p d1_i_p gn1_i_p vss_i_p vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gain stage, twice the diode width for less current mismatch
xp1_i_p d1_i_p gp1_i_p vdd_i_p vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
xcn2_i_p gn2_i_p d1_i_p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xtn2_i_p gn2_i_p nb vss sky130_fd_pr__res_high_po_0p35 l=40
xcp2_i_p gp2_i_p d1_i_p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xrf2_i_p gp2_i_p d2_i_p vss sky130_fd_pr__res_high_po_0p35 l=80
xn2_i_p d2_i_p gn2_i_p vss_i_p vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ second gain stage, wider to drive the output stage
xp2_i_p d2_i_p gp2_i_p vdd_i_p vdd sky130_fd_pr__pfet_01v8 w=3.4 l=0.15 nf=1 ad=0.986 as=0.986 pd=7.38 ps=7.38
xcn3_i_p gn3_i_p d2_i_p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xtn3_i_p gn3_i_p nb vss sky130_fd_pr__res_high_po_0p35 l=40
xcp3_i_p gp3_i_p d2_i_p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xrf3_i_p gp3_i_p d3_i_p vss sky130_fd_pr__res_high_po_0p35 l=80
xn3_i_p d3_i_p gn3_i_p vss_i_p vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ output stage, rail to rail into about 13 ff
xp3_i_p d3_i_p gp3_i_p vdd_i_p vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 nf=2 ad=0.696 as=1.392 pd=5.38 ps=10.76
xcc_i_p lgi_p d3_i_p sky130_fd_pr__cap_mim_m3_1 w=2.9 l=2.9 $ 17 ff against about 50 ff of quad gates, a quarter of the rail
xrt_i_p lgi_p vcm_out vss sky130_fd_pr__res_high_po_0p35 l=40 $ 40 kohm ties the gate to vcm_lo

* i n driver
xhead_i_n vdd_i_n pd_i vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xfoot_i_n vss_i_n en_i vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xcd_i_n vdd_i_n vss_i_n sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xcn1_i_n gn1_i_n o1_ip sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xtn1_i_n gn1_i_n nb vss sky130_fd_pr__res_high_po_0p35 l=40
xcp1_i_n gp1_i_n o1_ip sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xrf1_i_n gp1_i_n d1_i_n vss sky130_fd_pr__res_high_po_0p35 l=80
xn1_i_n d1_i_n gn1_i_n vss_i_n vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp1_i_n d1_i_n gp1_i_n vdd_i_n vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
xcn2_i_n gn2_i_n d1_i_n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xtn2_i_n gn2_i_n nb vss sky130_fd_pr__res_high_po_0p35 l=40
xcp2_i_n gp2_i_n d1_i_n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xrf2_i_n gp2_i_n d2_i_n vss sky130_fd_pr__res_high_po_0p35 l=80
xn2_i_n d2_i_n gn2_i_n vss_i_n vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18
xp2_i_n d2_i_n gp2_i_n vdd_i_n vdd sky130_fd_pr__pfet_01v8 w=3.4 l=0.15 nf=1 ad=0.986 as=0.986 pd=7.38 ps=7.38
xcn3_i_n gn3_i_n d2_i_n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xtn3_i_n gn3_i_n nb vss sky130_fd_pr__res_high_po_0p35 l=40
xcp3_i_n gp3_i_n d2_i_n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xrf3_i_n gp3_i_n d3_i_n vss sky130_fd_pr__res_high_po_0p35 l=80
xn3_i_n d3_i_n gn3_i_n vss_i_n vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xp3_i_n d3_i_n gp3_i_n vdd_i_n vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 nf=2 ad=0.696 as=1.392 pd=5.38 ps=10.76
xcc_i_n lgi_n d3_i_n sky130_fd_pr__cap_mim_m3_1 w=2.9 l=2.9
xrt_i_n lgi_n vcm_out vss sky130_fd_pr__res_high_po_0p35 l=40

* q limiting amplifier
xhead_q vdd_q pd_i vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xfoot_q vss_q en_i vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xcin1_qp a1_qp ppq_p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xtie1_qp a1_qp vcm_in vss sky130_fd_pr__res_high_po_0p35 l=40
xm1_qp o1_qn a1_qp t1_q vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrl1_qp vdd_q o1_qp vss sky130_fd_pr__res_high_po_0p69 l=18
xcin1_qn a1_qn ppq_n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xtie1_qn a1_qn vcm_in vss sky130_fd_pr__res_high_po_0p35 l=40
xm1_qn o1_qp a1_qn t1_q vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrl1_qn vdd_q o1_qn vss sky130_fd_pr__res_high_po_0p69 l=18
xrt1_q t1_q vss_q vss sky130_fd_pr__res_high_po_1p41 l=20.5

* q p driver
xhead_q_p vdd_q_p pd_i vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xfoot_q_p vss_q_p en_i vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xcd_q_p vdd_q_p vss_q_p sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xcn1_q_p gn1_q_p o1_qn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xtn1_q_p gn1_q_p nb vss sky130_fd_pr__res_high_po_0p35 l=40
xcp1_q_p gp1_q_p o1_qn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xrf1_q_p gp1_q_p d1_q_p vss sky130_fd_pr__res_high_po_0p35 l=80
xn1_q_p d1_q_p gn1_q_p vss_q_p vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp1_q_p d1_q_p gp1_q_p vdd_q_p vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
xcn2_q_p gn2_q_p d1_q_p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xtn2_q_p gn2_q_p nb vss sky130_fd_pr__res_high_po_0p35 l=40
xcp2_q_p gp2_q_p d1_q_p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xrf2_q_p gp2_q_p d2_q_p vss sky130_fd_pr__res_high_po_0p35 l=80
xn2_q_p d2_q_p gn2_q_p vss_q_p vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18
xp2_q_p d2_q_p gp2_q_p vdd_q_p vdd sky130_fd_pr__pfet_01v8 w=3.4 l=0.15 nf=1 ad=0.986 as=0.986 pd=7.38 ps=7.38
xcn3_q_p gn3_q_p d2_q_p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xtn3_q_p gn3_q_p nb vss sky130_fd_pr__res_high_po_0p35 l=40
xcp3_q_p gp3_q_p d2_q_p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xrf3_q_p gp3_q_p d3_q_p vss sky130_fd_pr__res_high_po_0p35 l=80
xn3_q_p d3_q_p gn3_q_p vss_q_p vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xp3_q_p d3_q_p gp3_q_p vdd_q_p vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 nf=2 ad=0.696 as=1.392 pd=5.38 ps=10.76
xcc_q_p lgq_p d3_q_p sky130_fd_pr__cap_mim_m3_1 w=2.9 l=2.9
xrt_q_p lgq_p vcm_out vss sky130_fd_pr__res_high_po_0p35 l=40

* q n driver
xhead_q_n vdd_q_n pd_i vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xfoot_q_n vss_q_n en_i vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xcd_q_n vdd_q_n vss_q_n sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xcn1_q_n gn1_q_n o1_qp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xtn1_q_n gn1_q_n nb vss sky130_fd_pr__res_high_po_0p35 l=40
xcp1_q_n gp1_q_n o1_qp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xrf1_q_n gp1_q_n d1_q_n vss sky130_fd_pr__res_high_po_0p35 l=80
xn1_q_n d1_q_n gn1_q_n vss_q_n vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp1_q_n d1_q_n gp1_q_n vdd_q_n vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
xcn2_q_n gn2_q_n d1_q_n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xtn2_q_n gn2_q_n nb vss sky130_fd_pr__res_high_po_0p35 l=40
xcp2_q_n gp2_q_n d1_q_n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xrf2_q_n gp2_q_n d2_q_n vss sky130_fd_pr__res_high_po_0p35 l=80
xn2_q_n d2_q_n gn2_q_n vss_q_n vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18
xp2_q_n d2_q_n gp2_q_n vdd_q_n vdd sky130_fd_pr__pfet_01v8 w=3.4 l=0.15 nf=1 ad=0.986 as=0.986 pd=7.38 ps=7.38
xcn3_q_n gn3_q_n d2_q_n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xtn3_q_n gn3_q_n nb vss sky130_fd_pr__res_high_po_0p35 l=40
xcp3_q_n gp3_q_n d2_q_n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xrf3_q_n gp3_q_n d3_q_n vss sky130_fd_pr__res_high_po_0p35 l=80
xn3_q_n d3_q_n gn3_q_n vss_q_n vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xp3_q_n d3_q_n gp3_q_n vdd_q_n vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 nf=2 ad=0.696 as=1.392 pd=5.38 ps=10.76
xcc_q_n lgq_n d3_q_n sky130_fd_pr__cap_mim_m3_1 w=2.9 l=2.9
xrt_q_n lgq_n vcm_out vss sky130_fd_pr__res_high_po_0p35 l=40

* quiet copies of vcm_lo
* the four outputs move together through the gate ties, and through vcm_lo the pair inputs
* followed them, which kept the buffers oscillating near 200 mhz with the lo static.
* each side now ties to its own rc copy, so no common-mode loop closes through vcm_lo
xrv_in vcm_lo vcm_in vss sky130_fd_pr__res_high_po_0p35 l=10 $ no dc current, gates only
xcv_in vcm_in vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pf, 16 ns
xrv_out vcm_lo vcm_out vss sky130_fd_pr__res_high_po_0p35 l=10
xcv_out vcm_out vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* inverter bias
xhead_b vdd_b pd_i vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ inverter bias, shared by i and q so its mismatch moves both chains alike
xfoot_b vss_b en_i vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrb vdd_b nb vss sky130_fd_pr__res_high_po_0p35 l=15 $ bias current follows vdd less one vgs, so it holds up at ss_cold
xmb nb nb vss_b vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ diode for the inverter nfets
xcb nb vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ nb quiet, so no chain hears another through the shared ties

.ends ronquad_lobuf
