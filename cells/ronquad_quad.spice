.subckt ronquad_quad vss lg_p lg_n fold_p fold_n if_p if_n

* switches
* 0.2 mA each at balance is 67 uA/um, so the conducting switch runs at 133 uA/um (53 GHz).
* sweep_nfet finds the fT peak at 250 uA/um (56.5 GHz) on a flat top. Half of that at
* balance would need about 0.15 V more gate drive, which leaves vdd - vcm_lo under 0.12 V
* at ss_cold. Three 1 um fingers rather than four because w=4 nf=4 falls in a model bin
* that fails the BSIM4 parameter check at ss.
xsw1 if_p lg_p fold_p vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9
xsw2 if_n lg_n fold_p vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9
xsw3 if_n lg_p fold_n vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9
xsw4 if_p lg_n fold_n vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9

.ends ronquad_quad
