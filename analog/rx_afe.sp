* dhotrio receiver front end: termination, comparators, clock recovery, samplers, demux

.subckt rx_afe pad_a pad_b pad_c term_en bias_en cdr_en ibias eq1 eq0
+ code5 code4 code3 code2 code1 code0
+ sym11 sym10 sym9 sym8 sym7 sym6 sym5 sym4 sym3 sym2 sym1 sym0 sym_clk vdd vss

xterm pad_a pad_b pad_c term_en vdd vss term_star
xbias ibias bias_en bias_n bias_gm vdd vss bias_gen

* wire-pair comparators
xcab pad_a pad_b bias_n bias_gm eq1 eq0 bias_en edge_ab out_ab outb_ab vdd vss comp_pair
xcbc pad_b pad_c bias_n bias_gm eq1 eq0 bias_en edge_bc out_bc outb_bc vdd vss comp_pair
xcca pad_c pad_a bias_n bias_gm eq1 eq0 bias_en edge_ca out_ca outb_ca vdd vss comp_pair

* clock recovery
xshot edge_ab edge_bc edge_ca rearm cdr_en rclk vdd vss edge_oneshot
xhold rclk code5 code4 code3 code2 code1 code0 bias_n dclk rearm vdd vss hold_delay

* samplers and demux
xsab dclk out_ab outb_ab q_ab qb_ab vdd vss sampler_sa
xsbc dclk out_bc outb_bc q_bc qb_bc vdd vss sampler_sa
xsca dclk out_ca outb_ca q_ca qb_ca vdd vss sampler_sa
xdemux dclk q_ab q_bc q_ca sym11 sym10 sym9 sym8 sym7 sym6 sym5 sym4 sym3 sym2 sym1 sym0
+ sym_clk vdd vss demux4

* top-level wiring
Cw_bias_n bias_n vss {cwire}
Cw_bias_gm bias_gm vss {cwire}
Cw_edge_ab edge_ab vss {cwire}
Cw_edge_bc edge_bc vss {cwire}
Cw_edge_ca edge_ca vss {cwire}
Cw_out_ab out_ab vss {cwire}
Cw_out_bc out_bc vss {cwire}
Cw_out_ca out_ca vss {cwire}
Cw_outb_ab outb_ab vss {cwire}
Cw_outb_bc outb_bc vss {cwire}
Cw_outb_ca outb_ca vss {cwire}
Cw_rclk rclk vss {cwire}
Cw_rearm rearm vss {cwire}
Cw_dclk dclk vss {cwire}
Cw_q_ab q_ab vss {cwire}
Cw_q_bc q_bc vss {cwire}
Cw_q_ca q_ca vss {cwire}
Cw_qb_ab qb_ab vss {cwire}
Cw_qb_bc qb_bc vss {cwire}
Cw_qb_ca qb_ca vss {cwire}
.ends rx_afe
