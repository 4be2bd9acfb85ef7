* a capacitor with no value
.subckt sample vss fold_p
C0 fold_p vss
.ends
