* Phase interpolator, behavioural view
.subckt pi ck_i ck_q ck_ib ck_qb si sq w15 w14 w13 w12 w11 w10 w9 w8 w7 w6 w5 w4 w3 w2 w1 w0 ck vdd vss
Bnq nq vss V = (v(w15) > 0.35) + (v(w14) > 0.35) + (v(w13) > 0.35) + (v(w12) > 0.35) + (v(w11) > 0.35) + (v(w10) > 0.35) + (v(w9) > 0.35) + (v(w8) > 0.35) + (v(w7) > 0.35) + (v(w6) > 0.35) + (v(w5) > 0.35) + (v(w4) > 0.35) + (v(w3) > 0.35) + (v(w2) > 0.35) + (v(w1) > 0.35) + (v(w0) > 0.35)
Bphi pi vss V = v(si) > 0.35 ? v(ck_ib) : v(ck_i)
Bphq pq vss V = v(sq) > 0.35 ? v(ck_qb) : v(ck_q)
Bmix x vss V = ((16 - v(nq)) * v(pi) + v(nq) * v(pq)) / 16

* slow the blend so the mixed edge is monotonic
Rmix x y 1k
Cmix y vss 25f
Bck ck vss V = 0.7 / (1 + exp(-(v(y) - 0.35) / 0.01))
.ends pi
