* bias_gen behavioural stand-in, development lanes only

.subckt bias_gen ibias bias_en bias_n bias_gm vdd vss
Rload ibias vss 15k
Bn bias_n vss V = 0.3 * 0.5 * (1 + tanh((v(bias_en) - 0.35) / 0.02))
Bgm bias_gm vss V = 0.7 - 0.35 * 0.5 * (1 + tanh((v(bias_en) - 0.35) / 0.02))
.ends bias_gen
