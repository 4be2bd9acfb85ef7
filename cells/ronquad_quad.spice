.subckt ronquad_quad vss lg_p lg_n fold_p fold_n if_p if_n

* switches
* 0.2 mA each at balance is 8.3 uA/um, far under the fT peak that sweep_nfet finds at
* 250 uA/um. A switch at 133 uA/um gave 1.3 mS against about 0.7 mS of pair and sink
* conductance at the fold node, so only 60% of the RF current reached the loads.
* Eight 3 um fingers because 4 to 6 um in four or more fingers falls in a model bin
* that fails the BSIM4 parameter check at ss.
xsw1 if_p lg_p fold_p vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9
xsw2 if_n lg_n fold_p vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9
xsw3 if_n lg_p fold_n vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9
xsw4 if_p lg_n fold_n vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9

.ends ronquad_quad
