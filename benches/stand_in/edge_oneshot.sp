* edge_oneshot behavioural stand-in, development lanes only

.subckt edge_oneshot a b c rearm cdr_en rclk vdd vss
.func high(x) {0.5 * (1 + tanh((x - 0.35) / 0.02))}

* edge pulses, 10 ps wide
Bda ad0 vss V = v(a)
Ta ad0 vss ad vss z0=50 td=10p
Rad ad vss 50
Bdb bd0 vss V = v(b)
Tb bd0 vss bd vss z0=50 td=10p
Rbd bd vss 50
Bdc cd0 vss V = v(c)
Tc cd0 vss cd vss z0=50 td=10p
Rcd cd vss 50
Bset set vss V = 1 - (1 - (high(v(a)) - high(v(ad)))^2) * (1 - (high(v(b)) - high(v(bd)))^2) * (1 - (high(v(c)) - high(v(cd)))^2)

* dynamic node: precharge dominates
Bpre pre vss V = 1 - (1 - high(v(rearm))) * high(v(cdr_en))
Cnode node vss 10f
Bnode vss node I = 5m * (v(pre) * (0.7 - v(node)) - (1 - v(pre)) * v(set) * v(node))
Rkeep node vdd 1g

* rclk
Brclk rclk0 vss V = 0.7 * (1 - high(v(node)))
Rrclk rclk0 rclk 1k
Crclk rclk vss 2f
.ends edge_oneshot
