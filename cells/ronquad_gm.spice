.subckt ronquad_gm vdd vss g_p g_n fold_p fold_n vbp vsink

* split tails
* 0.8 mA in sixteen 10 um fingers keeps vdsat under the copied headroom at every corner and crossing.
* l=0.5 for low off leakage
xtail_p source_p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=0.5 nf=16 ad=23.2 as=26.1 pd=164.6 ps=185.2
xtail_n source_n vbp vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=0.5 nf=16 ad=23.2 as=26.1 pd=164.6 ps=185.2

* input pair
* 8.3 uA/um, under the flat noise minimum of sweep_pfet (0.38 dB at 30 uA/um, 0.45 dB at 10).
* l=0.18 halves the drain conductance that competes with the quad at the fold node
* (0.43 against 0.91 mS at tt) for 3% less gm. l=0.25 lost the gain again in its gate capacitance.
xpair_p fold_p g_p source_p vdd sky130_fd_pr__pfet_01v8 w=96 l=0.18 nf=32 ad=13.92 as=14.79 pd=105.28 ps=111.86
xpair_n fold_n g_n source_n vdd sky130_fd_pr__pfet_01v8 w=96 l=0.18 nf=32 ad=13.92 as=14.79 pd=105.28 ps=111.86

* degeneration between the sources
* four 160 ohm strips in parallel give 40 ohm, heads included
xdeg_a source_p source_n vss sky130_fd_pr__res_high_po_5p73 l=1.54
xdeg_b source_p source_n vss sky130_fd_pr__res_high_po_5p73 l=1.54
xdeg_c source_p source_n vss sky130_fd_pr__res_high_po_5p73 l=1.54
xdeg_d source_p source_n vss sky130_fd_pr__res_high_po_5p73 l=1.54

* folding sinks
* 1.2 mA at 0.45 v drain keeps 0.11 v over vdsat after the degeneration, narrow to spare the fold node
xsink_p fold_p vsink sink_p vss sky130_fd_pr__nfet_01v8 w=32 l=0.3 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xsink_n fold_n vsink sink_n vss sky130_fd_pr__nfet_01v8 w=32 l=0.3 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9

* sink degeneration
* 100 ohm a side from two 200 ohm strips, the most the 0.35 v fold at ss_cold allows
xsdeg_pa sink_p vss vss sky130_fd_pr__res_high_po_5p73 l=2.24
xsdeg_pb sink_p vss vss sky130_fd_pr__res_high_po_5p73 l=2.24
xsdeg_na sink_n vss vss sky130_fd_pr__res_high_po_5p73 l=2.24
xsdeg_nb sink_n vss vss sky130_fd_pr__res_high_po_5p73 l=2.24


.ends ronquad_gm
