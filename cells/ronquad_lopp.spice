.subckt ronquad_lopp vss lg_p lg_n ppi_p ppi_n ppq_p ppq_n

* shaping poles
* 500 ohm with 100 ff, then 1 kohm with 51 ff, each 3.2 ghz unloaded and lower in the ladder.
* the impedance rises along the ladder so that each section loads the one before it less.
* about 720 ohm at 2.4 ghz into lg, six times the 116 ohm of the coupling network and source
xrs1_p lg_p sa_p vss sky130_fd_pr__res_high_po_2p85 l=3.13
xcs1_p sa_p vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xrs2_p sa_p sb_p vss sky130_fd_pr__res_high_po_2p85 l=7.5
xcs2_p sb_p vss sky130_fd_pr__cap_mim_m3_1 w=4.9 l=4.9
xrs1_n lg_n sa_n vss sky130_fd_pr__res_high_po_2p85 l=3.13
xcs1_n sa_n vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xrs2_n sa_n sb_n vss sky130_fd_pr__res_high_po_2p85 l=7.5
xcs2_n sb_n vss sky130_fd_pr__cap_mim_m3_1 w=4.9 l=4.9

* polyphase network
* 2 kohm and 32.8 ff, omega r c = 1 at 2.4 ghz at tt. every output sees one resistor end
* and one top plate, so the four outputs are loaded alike
xri_p sb_p ppi_p vss sky130_fd_pr__res_high_po_5p73 l=34
xci_p ppi_p vss sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xcq_p ppq_p sb_p sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xrq_p ppq_p vss vss sky130_fd_pr__res_high_po_5p73 l=34
xri_n sb_n ppi_n vss sky130_fd_pr__res_high_po_5p73 l=34
xci_n ppi_n vss sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xcq_n ppq_n sb_n sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xrq_n ppq_n vss vss sky130_fd_pr__res_high_po_5p73 l=34

.ends ronquad_lopp
