* hold_delay behavioural stand-in, development lanes only

.subckt hold_delay rclk code5 code4 code3 code2 code1 code0 bias_n dclk rearm vdd vss
.param half = {vdd / 2}

* ramp at 1 mV/ps while rclk is high, reset at once when it falls
Bcode code vss V = u(v(code0) - half) + 2 * u(v(code1) - half) + 4 * u(v(code2) - half) + 8 * u(v(code3) - half) + 16 * u(v(code4) - half) + 32 * u(v(code5) - half)
Cramp ramp vss 1p
Bramp vss ramp I = v(rclk) > half ? 1m : -10m * v(ramp)

* delay 25 ps at code 0 and 3 ps a code; rearm taken 8 ps ahead of dclk
Bdclk dclk0 vss V = v(vdd) * u(v(ramp) - 1m * (25 + 3 * v(code)))
Rdclk dclk0 dclk 1k
Cdclk dclk vss 2f
Brearm rearm0 vss V = v(vdd) * u(v(ramp) - 1m * (17 + 3 * v(code))) * u(1m * (32 + 3 * v(code)) - v(ramp))
Rrearm rearm0 rearm 1k
Crearm rearm vss 2f
.ends hold_delay
