* bias_gen behavioural stand-in, development lanes only

.subckt bias_gen ibias bias_en bias_n bias_gm vdd vss
Rload ibias vss 15k
Bn bias_n vss V = v(bias_en) > v(vdd) / 2 ? 0.3 : 0
Bgm bias_gm vss V = v(bias_en) > v(vdd) / 2 ? 0.35 : v(vdd)
.ends bias_gen
