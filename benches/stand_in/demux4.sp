* demux4 behavioural stand-in, development lanes only

.subckt demux4 clk q_a q_b q_c sym11 sym10 sym9 sym8 sym7 sym6 sym5 sym4 sym3 sym2 sym1 sym0 sym_clk vdd vss
Aadc [clk q_a q_b q_c] [dclk da db dc] stand_in_adc
.model stand_in_adc adc_bridge(in_low=0.3 in_high=0.4 rise_delay=1e-13 fall_delay=1e-13)
.model stand_in_dff d_dff(clk_delay=2e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)

* shift register, s0 newest
Asa0 da dclk zero zero s0a s0an stand_in_dff
Asb0 db dclk zero zero s0b s0bn stand_in_dff
Asc0 dc dclk zero zero s0c s0cn stand_in_dff
Asa1 s0a dclk zero zero s1a s1an stand_in_dff
Asb1 s0b dclk zero zero s1b s1bn stand_in_dff
Asc1 s0c dclk zero zero s1c s1cn stand_in_dff
Asa2 s1a dclk zero zero s2a s2an stand_in_dff
Asb2 s1b dclk zero zero s2b s2bn stand_in_dff
Asc2 s1c dclk zero zero s2c s2cn stand_in_dff
Asa3 s2a dclk zero zero s3a s3an stand_in_dff
Asb3 s2b dclk zero zero s3b s3bn stand_in_dff
Asc3 s2c dclk zero zero s3c s3cn stand_in_dff
Azero zero stand_in_zero
.model stand_in_zero d_pulldown(load=1e-12)

* divide by four
Adiv0 div0n dclk zero zero div0 div0n stand_in_dff
Adiv1 div1n div0n zero zero div1 div1n stand_in_dff

* word register on sym_clk
Ao0 s3a div1 zero zero o0 o0n stand_in_dff
Ao1 s3b div1 zero zero o1 o1n stand_in_dff
Ao2 s3c div1 zero zero o2 o2n stand_in_dff
Ao3 s2a div1 zero zero o3 o3n stand_in_dff
Ao4 s2b div1 zero zero o4 o4n stand_in_dff
Ao5 s2c div1 zero zero o5 o5n stand_in_dff
Ao6 s1a div1 zero zero o6 o6n stand_in_dff
Ao7 s1b div1 zero zero o7 o7n stand_in_dff
Ao8 s1c div1 zero zero o8 o8n stand_in_dff
Ao9 s0a div1 zero zero o9 o9n stand_in_dff
Ao10 s0b div1 zero zero o10 o10n stand_in_dff
Ao11 s0c div1 zero zero o11 o11n stand_in_dff

Adac [o0 o1 o2 o3 o4 o5 o6 o7 o8 o9 o10 o11 div1] [sym0 sym1 sym2 sym3 sym4 sym5 sym6 sym7 sym8 sym9 sym10 sym11 sym_clk] stand_in_dac
.model stand_in_dac dac_bridge(out_low=0 out_high=0.7 t_rise=5e-12 t_fall=5e-12)
.ends demux4
