.subckt ronquad_quad vss lg_p lg_n fold_p fold_n if_p if_n

* switches
* 0.2 mA each at balance is 16.7 uA/um. make quad_density shows the gain flat from 18 to 36 um
* and falling below, so the quad sits at the narrowest width that costs under 0.25 dB.
* The fold node takes the two inner strips of each device, the IF node the three outer ones,
* with the areas that the drawn core extracts.
* Four 3 um fingers because 4 to 6 um fingers in four or more fall in a model bin
* that fails the BSIM4 parameter check at ss.
xsw1 if_p lg_p fold_p vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=2.85 as=1.98 pd=19.9 ps=13.32
xsw2 if_n lg_n fold_p vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=2.85 as=1.98 pd=19.9 ps=13.32
xsw3 if_n lg_p fold_n vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=2.85 as=1.98 pd=19.9 ps=13.32
xsw4 if_p lg_n fold_n vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=2.85 as=1.98 pd=19.9 ps=13.32

.ends ronquad_quad
