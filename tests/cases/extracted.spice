* extracted capacitors in three units
.subckt sample vdd vss fold_p fold_n
X0 fold_p vsink sink_p vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.3
C0 fold_p vss 2.0f
C1 fold_n fold_p 1.5e-15
C2 vdd fold_p 0.0005p
C3 fold_n vss 4.0f
.ends
