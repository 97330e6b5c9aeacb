* edge_oneshot behavioural stand-in, development lanes only

.subckt edge_oneshot a b c rearm cdr_en rclk vdd vss
.param half = {vdd / 2}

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
Bset set vss V = (abs(u(v(a) - half) - u(v(ad) - half)) + abs(u(v(b) - half) - u(v(bd) - half)) + abs(u(v(c) - half) - u(v(cd) - half))) > 0.5 ? 1 : 0

* dynamic node: precharge dominates
Bpre pre vss V = (v(rearm) > half || v(cdr_en) < half) ? 1 : 0
Cnode node vss 10f
Bnode vss node I = 5m * (v(pre) * (v(vdd) - v(node)) - (1 - v(pre)) * v(set) * v(node))
Rkeep node vdd 1g

* rclk
Brclk rclk0 vss V = v(vdd) * u(half - v(node))
Rrclk rclk0 rclk 1k
Crclk rclk vss 2f
.ends edge_oneshot
