* two bits of a row, extracted capacitors only
.subckt other ml vss
C0 ml vss 9f
.ends other

.subckt row ml wl vss
C1 ml vss 10f
C2 ml wl 0.5f
C3 wl vss 2e-15
C4 xbit0_q vss 1.00f
C5 xbit0_qb vss 1.01f
C6 xbit1_q xbit1_qb 0.2f
C7 xbit1_q vss 1.0f
C8 xbit1_qb vss 0.9f
.ends row
