.subckt ronquad_lobuf vdd vss pd_i en_i vcm_lo ppi_p ppi_n ppq_p ppq_n lgi_p lgi_n lgq_p lgq_n

* i limiting amplifier
* three resistor-loaded pairs, ac-coupled, between the network and the inverters
xhead_i vdd_i pd_i vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pd_i header of the i amplifier, 0.3 ma
xfoot_i vss_i en_i vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ en_i footer, the second off device of every stack
xcin1_ip a1_ip ppi_p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ 50 ff, 2 ns with the 40 kohm tie
xtie1_ip a1_ip vcm_lo vss sky130_fd_pr__res_high_po_0p35 l=40 $ gates sit at vcm_lo like the quad
xm1_ip o1_in a1_ip t1_i vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 50 ua at tt, the quad density, so vcm_lo biases it as the quad
xrl1_ip vdd_i o1_ip vss sky130_fd_pr__res_high_po_1p41 l=24.9 $ 6 kohm, pole near 1.3 ghz, which filters the odd harmonics that the network turns the wrong way
xcin1_in a1_in ppi_n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xtie1_in a1_in vcm_lo vss sky130_fd_pr__res_high_po_0p35 l=40
xm1_in o1_ip a1_in t1_i vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrl1_in vdd_i o1_in vss sky130_fd_pr__res_high_po_1p41 l=24.9
xrt1_i t1_i vss_i vss sky130_fd_pr__res_high_po_1p41 l=20.5 $ 5 kohm, 100 ua at tt from the 0.5 v that vcm_lo leaves at the sources
xcin2_ip a2_ip o1_ip sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xtie2_ip a2_ip vcm_lo vss sky130_fd_pr__res_high_po_0p35 l=40
xm2_ip o2_in a2_ip t2_i vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrl2_ip vdd_i o2_ip vss sky130_fd_pr__res_high_po_1p41 l=24.9
xcin2_in a2_in o1_in sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xtie2_in a2_in vcm_lo vss sky130_fd_pr__res_high_po_0p35 l=40
xm2_in o2_ip a2_in t2_i vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrl2_in vdd_i o2_in vss sky130_fd_pr__res_high_po_1p41 l=24.9
xrt2_i t2_i vss_i vss sky130_fd_pr__res_high_po_1p41 l=20.5
xcin3_ip a3_ip o2_ip sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xtie3_ip a3_ip vcm_lo vss sky130_fd_pr__res_high_po_0p35 l=40
xm3_ip o3_in a3_ip t3_i vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrl3_ip vdd_i o3_ip vss sky130_fd_pr__res_high_po_1p41 l=24.9
xcin3_in a3_in o2_in sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xtie3_in a3_in vcm_lo vss sky130_fd_pr__res_high_po_0p35 l=40
xm3_in o3_ip a3_in t3_i vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrl3_in vdd_i o3_in vss sky130_fd_pr__res_high_po_1p41 l=24.9
xrt3_i t3_i vss_i vss sky130_fd_pr__res_high_po_1p41 l=20.5

* i p driver
xhead_i_p vdd_i_p pd_i vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ one header and footer per chain keeps the four chains alike
xfoot_i_p vss_i_p en_i vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xcd_i_p vdd_i_p vss_i_p sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 470 ff holds the chain supply through each edge
xcd1_i_p b1_i_p o3_ip sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ 50 ff
xnd1_i_p d1_i_p b1_i_p vss_i_p vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ self-biased at its own threshold, so a threshold offset is cancelled
xpd1_i_p d1_i_p b1_i_p vdd_i_p vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
xrf1_i_p b1_i_p d1_i_p vss sky130_fd_pr__res_high_po_0p35 l=80 $ 80 kohm
xcd2_i_p b2_i_p d1_i_p sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ 100 ff, twice the gate of the output inverter
xnd2_i_p d2_i_p b2_i_p vss_i_p vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ rail-to-rail into about 20 ff
xpd2_i_p d2_i_p b2_i_p vdd_i_p vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 nf=2 ad=0.696 as=1.392 pd=5.38 ps=10.76
xrf2_i_p b2_i_p d2_i_p vss sky130_fd_pr__res_high_po_0p35 l=80
xcc_i_p lgi_p d2_i_p sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4 $ 24.8 ff against about 50 ff of quad gates gives a third of the rail
xrt_i_p lgi_p vcm_lo vss sky130_fd_pr__res_high_po_0p35 l=40 $ 40 kohm with 75 ff, 3 ns

* i n driver
xhead_i_n vdd_i_n pd_i vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xfoot_i_n vss_i_n en_i vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xcd_i_n vdd_i_n vss_i_n sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xcd1_i_n b1_i_n o3_in sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xnd1_i_n d1_i_n b1_i_n vss_i_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd1_i_n d1_i_n b1_i_n vdd_i_n vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
xrf1_i_n b1_i_n d1_i_n vss sky130_fd_pr__res_high_po_0p35 l=80
xcd2_i_n b2_i_n d1_i_n sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xnd2_i_n d2_i_n b2_i_n vss_i_n vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpd2_i_n d2_i_n b2_i_n vdd_i_n vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 nf=2 ad=0.696 as=1.392 pd=5.38 ps=10.76
xrf2_i_n b2_i_n d2_i_n vss sky130_fd_pr__res_high_po_0p35 l=80
xcc_i_n lgi_n d2_i_n sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xrt_i_n lgi_n vcm_lo vss sky130_fd_pr__res_high_po_0p35 l=40

* q limiting amplifier, as i
xhead_q vdd_q pd_i vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfoot_q vss_q en_i vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcin1_qp a1_qp ppq_p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xtie1_qp a1_qp vcm_lo vss sky130_fd_pr__res_high_po_0p35 l=40
xm1_qp o1_qn a1_qp t1_q vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrl1_qp vdd_q o1_qp vss sky130_fd_pr__res_high_po_1p41 l=24.9
xcin1_qn a1_qn ppq_n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xtie1_qn a1_qn vcm_lo vss sky130_fd_pr__res_high_po_0p35 l=40
xm1_qn o1_qp a1_qn t1_q vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrl1_qn vdd_q o1_qn vss sky130_fd_pr__res_high_po_1p41 l=24.9
xrt1_q t1_q vss_q vss sky130_fd_pr__res_high_po_1p41 l=20.5
xcin2_qp a2_qp o1_qp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xtie2_qp a2_qp vcm_lo vss sky130_fd_pr__res_high_po_0p35 l=40
xm2_qp o2_qn a2_qp t2_q vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrl2_qp vdd_q o2_qp vss sky130_fd_pr__res_high_po_1p41 l=24.9
xcin2_qn a2_qn o1_qn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xtie2_qn a2_qn vcm_lo vss sky130_fd_pr__res_high_po_0p35 l=40
xm2_qn o2_qp a2_qn t2_q vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrl2_qn vdd_q o2_qn vss sky130_fd_pr__res_high_po_1p41 l=24.9
xrt2_q t2_q vss_q vss sky130_fd_pr__res_high_po_1p41 l=20.5
xcin3_qp a3_qp o2_qp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xtie3_qp a3_qp vcm_lo vss sky130_fd_pr__res_high_po_0p35 l=40
xm3_qp o3_qn a3_qp t3_q vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrl3_qp vdd_q o3_qp vss sky130_fd_pr__res_high_po_1p41 l=24.9
xcin3_qn a3_qn o2_qn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xtie3_qn a3_qn vcm_lo vss sky130_fd_pr__res_high_po_0p35 l=40
xm3_qn o3_qp a3_qn t3_q vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrl3_qn vdd_q o3_qn vss sky130_fd_pr__res_high_po_1p41 l=24.9
xrt3_q t3_q vss_q vss sky130_fd_pr__res_high_po_1p41 l=20.5

* q p driver
xhead_q_p vdd_q_p pd_i vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xfoot_q_p vss_q_p en_i vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xcd_q_p vdd_q_p vss_q_p sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xcd1_q_p b1_q_p o3_qp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xnd1_q_p d1_q_p b1_q_p vss_q_p vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd1_q_p d1_q_p b1_q_p vdd_q_p vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
xrf1_q_p b1_q_p d1_q_p vss sky130_fd_pr__res_high_po_0p35 l=80
xcd2_q_p b2_q_p d1_q_p sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xnd2_q_p d2_q_p b2_q_p vss_q_p vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpd2_q_p d2_q_p b2_q_p vdd_q_p vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 nf=2 ad=0.696 as=1.392 pd=5.38 ps=10.76
xrf2_q_p b2_q_p d2_q_p vss sky130_fd_pr__res_high_po_0p35 l=80
xcc_q_p lgq_p d2_q_p sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xrt_q_p lgq_p vcm_lo vss sky130_fd_pr__res_high_po_0p35 l=40

* q n driver
xhead_q_n vdd_q_n pd_i vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xfoot_q_n vss_q_n en_i vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xcd_q_n vdd_q_n vss_q_n sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xcd1_q_n b1_q_n o3_qn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xnd1_q_n d1_q_n b1_q_n vss_q_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd1_q_n d1_q_n b1_q_n vdd_q_n vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
xrf1_q_n b1_q_n d1_q_n vss sky130_fd_pr__res_high_po_0p35 l=80
xcd2_q_n b2_q_n d1_q_n sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xnd2_q_n d2_q_n b2_q_n vss_q_n vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpd2_q_n d2_q_n b2_q_n vdd_q_n vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 nf=2 ad=0.696 as=1.392 pd=5.38 ps=10.76
xrf2_q_n b2_q_n d2_q_n vss sky130_fd_pr__res_high_po_0p35 l=80
xcc_q_n lgq_n d2_q_n sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xrt_q_n lgq_n vcm_lo vss sky130_fd_pr__res_high_po_0p35 l=40

.ends ronquad_lobuf
