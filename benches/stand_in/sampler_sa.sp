* sampler_sa behavioural stand-in, development lanes only

.subckt sampler_sa clk d db q qb vdd vss
.func high(x) {0.5 * (1 + tanh((x - 0.35) / 0.02))}

* decide in the 5 ps after clk rises, then hold
Bck ck0 vss V = v(clk)
Tck ck0 vss ckd vss z0=50 td=5p
Rck ckd vss 50
Cstore store vss 10f
Bstore vss store I = 10m * high(v(clk)) * (1 - high(v(ckd))) * (0.5 * (1 + tanh((v(d) - v(db)) / 0.02)) - v(store))
Rstore store vss 1g

* clk to q
Bq0 q0 vss V = 0.7 * 0.5 * (1 + tanh((v(store) - 0.5) / 0.03))
Tq q0 vss q1 vss z0=50 td=15p
Rq q1 vss 50
Bq q vss V = v(q1)
Bqb qb vss V = 0.7 - v(q1)
.ends sampler_sa
