* comp_pair behavioural stand-in, development lanes only

.subckt comp_pair inp inn bias_n bias_gm eq1 eq0 en edge out outb vdd vss
Cinp inp vss 5f
Cinn inn vss 5f

* CTLE: zero 2 GHz, poles 8 and 20 GHz, 12 dB peaking
Bdiff diff vss V = v(inp) - v(inn)
Actle diff ctle ctle_model
.model ctle_model s_xfer(gain=1 num_coeff=[0.5 1] den_coeff=[0.00625 0.175 1] denormalized_freq=6.2832e9)

* slicer and data delay
Bslice slice vss V = 0.7 * 0.5 * (1 + tanh((v(ctle)) / 4m))
Rslice slice edge 1k
Cslice edge vss 3f
Bdrive drive vss V = v(edge)
Tdata drive vss late vss z0=50 td=20p
Rlate late vss 50
Bout out vss V = v(late)
Boutb outb vss V = 0.7 - v(late)
.ends comp_pair
