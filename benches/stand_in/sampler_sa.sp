* sampler_sa behavioural stand-in, development lanes only

.subckt sampler_sa clk d db q qb vdd vss
.param half = {vdd / 2}

* decide in the 5 ps after clk rises, then hold
Bck ck0 vss V = v(clk)
Tck ck0 vss ckd vss z0=50 td=5p
Rck ckd vss 50
Cstore store vss 10f
Bstore vss store I = (v(clk) > half && v(ckd) < half) ? 10m * ((v(d) > v(db) ? 1 : 0) - v(store)) : 0
Rstore store vss 1g

* clk to q
Bq0 q0 vss V = v(vdd) * u(v(store) - 0.5)
Tq q0 vss q1 vss z0=50 td=15p
Rq q1 vss 50
Bq q vss V = v(q1)
Bqb qb vss V = v(vdd) - v(q1)
.ends sampler_sa
