* hold_delay behavioural stand-in, development lanes only

.subckt hold_delay rclk code5 code4 code3 code2 code1 code0 bias_n dclk rearm vdd vss
.func high(x) {0.5 * (1 + tanh((x - 0.35) / 0.02))}
.func above(x, y) {0.5 * (1 + tanh((x - y) / 0.5m))}

* ramp at 1 mV/ps while rclk is high, reset 15 ps after it falls
Brclk rclk0 vss V = v(rclk)
Trclk rclk0 vss rclk_late vss z0=50 td=15p
Rrclk rclk_late vss 50
Bcode code vss V = high(v(code0)) + 2 * high(v(code1)) + 4 * high(v(code2)) + 8 * high(v(code3)) + 16 * high(v(code4)) + 32 * high(v(code5))
Cramp ramp vss 1p
Bramp vss ramp I = 1m * high(v(rclk_late)) - 200m * v(ramp) * (1 - high(v(rclk_late)))

* delay 25 ps at code 0 (15 ps of line, 10 of ramp) and 3 ps a code from the delayed rclk; rearm taken 8 ps ahead of dclk
Bdclk dclk0 vss V = 0.7 * above(v(ramp), 1m * (10 + 3 * v(code)))
Rdclk dclk0 dclk 1k
Cdclk dclk vss 2f
Brearm rearm0 vss V = 0.7 * high(v(rclk_late)) * above(v(ramp), 1m * (2 + 3 * v(code))) * (1 - above(v(ramp), 1m * (17 + 3 * v(code))))
Rrearm rearm0 rearm 1k
Crearm rearm vss 2f
.ends hold_delay
