* coupling between two nets
.subckt sample vss if_p if_n rf_p
C0 if_p if_n 0.75f
C1 if_n if_p 250a
C2 if_p vss 3.0f
C3 rf_p vss 1.0f
.ends
