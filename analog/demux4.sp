* 1:4 demultiplexer of the three sampled bits, with divide-by-4 symbol clock

.subckt demux4_inv a y vdd vss nf=1 pf=1
Nn y a vss vss nmos_lvt l=20n nfin={nf} $ nf fins: set by the instance
Np y a vdd vdd pmos_lvt l=20n nfin={pf} $ pf fins: set by the instance
.ends demux4_inv

.subckt demux4_nor2 a b y vdd vss
Na y a vss vss nmos_lvt l=20n nfin=2 $ 2 fins: the falling edge ends the load and has the least time
Nb y b vss vss nmos_lvt l=20n nfin=2 $ 2 fins: as Na
Npa y a mid vdd pmos_lvt l=20n nfin=2 $ 2 fins: stacked pull-up
Npb mid b vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: stacked pull-up
Cw_mid mid vss {cwire}
.ends demux4_nor2

* True single-phase clock flop, rising edge. The output node gets a keeper for the low
* phase (pull-up on q low and clk low, pull-down on q high and y high), so the flop is
* static while clk rests low and the operating point has no floating node to settle.
.subckt demux4_flop clk d q vdd vss drive=1
Npd1 n1 d vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: input stage, transparent while clk is low
Npd2 x clk n1 vdd pmos_lvt l=20n nfin=1 $ 1 fin: opens the input stage when clk rises
Nd1 x d vss vss nmos_lvt l=20n nfin=1 $ 1 fin: input stage pull-down
Npp1 y clk vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: precharges y over the low phase
Ne1 y x n2 vss nmos_lvt l=20n nfin=2 $ 2 fins: y must fall before qn sags, and sets the hold time
Ne2 n2 clk vss vss nmos_lvt l=20n nfin=2 $ 2 fins: as Ne1
Npo1 qn y vdd vdd pmos_lvt l=20n nfin={2*drive} $ 2 fins a unit of drive: output stage pull-up, the slower edge
No1 qn clk n3 vss nmos_lvt l=20n nfin={drive} $ 1 fin a unit of drive: clocked output pull-down
No2 n3 y vss vss nmos_lvt l=20n nfin={drive} $ 1 fin a unit of drive: output pull-down
Nkn qn q n3 vss nmos_lvt l=20n nfin=1 $ 1 fin: keeper pull-down, shares No2
Npk1 qn q nk vdd pmos_lvt l=20n nfin=1 $ 1 fin: keeper pull-up
Npk2 nk clk vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: releases the keeper while clk is high
Nq q qn vss vss nmos_lvt l=20n nfin={2*drive} $ 2 fins a unit of drive: a 3-fin logic input plus wire
Npq q qn vdd vdd pmos_lvt l=20n nfin={2*drive} $ as Nq
Cw_n1 n1 vss {cwire}
Cw_x x vss {cwire}
Cw_y y vss {cwire}
Cw_n2 n2 vss {cwire}
Cw_qn qn vss {cwire}
Cw_n3 n3 vss {cwire}
Cw_nk nk vss {cwire}
.ends demux4_flop

* Flop with synchronous load: takes new when load is high, else keeps its own q
.subckt demux4_ldflop clk load load_n new q vdd vss
Nl mx load new vss nmos_lvt l=20n nfin=1 $ 1 fin: load path of the mux
Npl mx load_n new vdd pmos_lvt l=20n nfin=1 $ 1 fin: load path of the mux
Nk mx load_n q vss nmos_lvt l=20n nfin=1 $ 1 fin: keep path of the mux
Npk mx load q vdd pmos_lvt l=20n nfin=1 $ 1 fin: keep path of the mux
xff clk mx q vdd vss demux4_flop
Cw_mx mx vss {cwire}
.ends demux4_ldflop

.subckt demux4 clk q_a q_b q_c sym11 sym10 sym9 sym8 sym7 sym6 sym5 sym4 sym3 sym2 sym1 sym0
+ sym_clk vdd vss

* clock buffer
xclk1 clk clk_n vdd vss demux4_inv nf=3 pf=3 $ 3+3 fins: light load on dclk
xclk2 clk_n clk_in vdd vss demux4_inv nf=12 pf=12 $ 12+12 fins: drives 24 flops

* Each symbol's bits are taken on the next clk rising edge, because the falling edge
* can come only 25 ps after the rise. Four inverters delay q so that it reaches the
* first flops at least 12 ps after their buffered clk, against a flop hold of about 4 ps.
xina1 q_a qa_1 vdd vss demux4_inv nf=1 pf=1 $ 1+1 fins: one light input on the sampler
xina2 qa_1 qa_2 vdd vss demux4_inv nf=1 pf=1 $ 1+1 fins: delay
xina3 qa_2 qa_3 vdd vss demux4_inv nf=1 pf=1 $ 1+1 fins: delay
xina4 qa_3 qa vdd vss demux4_inv nf=2 pf=2 $ 2+2 fins: drives a flop and a mux
xinb1 q_b qb_1 vdd vss demux4_inv nf=1 pf=1 $ 1+1 fins: as xina1
xinb2 qb_1 qb_2 vdd vss demux4_inv nf=1 pf=1 $ 1+1 fins: as xina2
xinb3 qb_2 qb_3 vdd vss demux4_inv nf=1 pf=1 $ 1+1 fins: as xina3
xinb4 qb_3 qb vdd vss demux4_inv nf=2 pf=2 $ 2+2 fins: as xina4
xinc1 q_c qc_1 vdd vss demux4_inv nf=1 pf=1 $ 1+1 fins: as xina1
xinc2 qc_1 qc_2 vdd vss demux4_inv nf=1 pf=1 $ 1+1 fins: as xina2
xinc3 qc_2 qc_3 vdd vss demux4_inv nf=1 pf=1 $ 1+1 fins: as xina3
xinc4 qc_3 qc vdd vss demux4_inv nf=2 pf=2 $ 2+2 fins: as xina4

* Divide-by-4 as a twisted ring of two flops. Its four states 00, 10, 11 and 01
* form one cycle, so there is no unused state to lock into, and no reset is needed.
xdiva clk_in div_bn div_a vdd vss demux4_flop
xdivb clk_in div_a div_b vdd vss demux4_flop
xdivn div_b div_bn vdd vss demux4_inv nf=2 pf=2 $ 2+2 fins: feedback to one flop and the load decode

* Load once in four, on the edge that takes the ring out of state 00. load is
* registered from state 01, so that a short clk period after a late symbol
* leaves the word register only a flop and an inverter behind its clock.
xloadnext div_a div_bn load_next vdd vss demux4_nor2
xload clk_in load_next load vdd vss demux4_flop drive=2 $ twice the drive: 12 mux gates and xloadn, within a 30 ps clk high phase
xloadn load load_n vdd vss demux4_inv nf=4 pf=4 $ 4+4 fins: drives 12 mux gates

* symbol clock, rising with the load edge
xsym1 div_a sym_clk_n vdd vss demux4_inv nf=1 pf=1 $ 1+1 fins: light load on the ring
xsym2 sym_clk_n sym_clk vdd vss demux4_inv nf=2 pf=2 $ 2+2 fins: drives a 3-fin logic input

* shift register of the three older symbols
xs0a clk_in qa s0_a vdd vss demux4_flop
xs0b clk_in qb s0_b vdd vss demux4_flop
xs0c clk_in qc s0_c vdd vss demux4_flop
xs1a clk_in s0_a s1_a vdd vss demux4_flop
xs1b clk_in s0_b s1_b vdd vss demux4_flop
xs1c clk_in s0_c s1_c vdd vss demux4_flop
xs2a clk_in s1_a s2_a vdd vss demux4_flop
xs2b clk_in s1_b s2_b vdd vss demux4_flop
xs2c clk_in s1_c s2_c vdd vss demux4_flop

* word register, oldest symbol in sym2..sym0
xo0 clk_in load load_n s2_a sym0 vdd vss demux4_ldflop
xo1 clk_in load load_n s2_b sym1 vdd vss demux4_ldflop
xo2 clk_in load load_n s2_c sym2 vdd vss demux4_ldflop
xo3 clk_in load load_n s1_a sym3 vdd vss demux4_ldflop
xo4 clk_in load load_n s1_b sym4 vdd vss demux4_ldflop
xo5 clk_in load load_n s1_c sym5 vdd vss demux4_ldflop
xo6 clk_in load load_n s0_a sym6 vdd vss demux4_ldflop
xo7 clk_in load load_n s0_b sym7 vdd vss demux4_ldflop
xo8 clk_in load load_n s0_c sym8 vdd vss demux4_ldflop
xo9 clk_in load load_n qa sym9 vdd vss demux4_ldflop
xo10 clk_in load load_n qb sym10 vdd vss demux4_ldflop
xo11 clk_in load load_n qc sym11 vdd vss demux4_ldflop

* local wiring
Cw_clk_n clk_n vss {cwire}
Cw_clk_in clk_in vss {cwire}
Cw_qa_1 qa_1 vss {cwire}
Cw_qa_2 qa_2 vss {cwire}
Cw_qa_3 qa_3 vss {cwire}
Cw_qb_1 qb_1 vss {cwire}
Cw_qb_2 qb_2 vss {cwire}
Cw_qb_3 qb_3 vss {cwire}
Cw_qc_1 qc_1 vss {cwire}
Cw_qc_2 qc_2 vss {cwire}
Cw_qc_3 qc_3 vss {cwire}
Cw_qa qa vss {cwire}
Cw_qb qb vss {cwire}
Cw_qc qc vss {cwire}
Cw_div_a div_a vss {cwire}
Cw_div_b div_b vss {cwire}
Cw_div_bn div_bn vss {cwire}
Cw_load_next load_next vss {cwire}
Cw_load load vss {cwire}
Cw_load_n load_n vss {cwire}
Cw_sym_clk_n sym_clk_n vss {cwire}
Cw_s0_a s0_a vss {cwire}
Cw_s0_b s0_b vss {cwire}
Cw_s0_c s0_c vss {cwire}
Cw_s1_a s1_a vss {cwire}
Cw_s1_b s1_b vss {cwire}
Cw_s1_c s1_c vss {cwire}
Cw_s2_a s2_a vss {cwire}
Cw_s2_b s2_b vss {cwire}
Cw_s2_c s2_c vss {cwire}
.ends demux4
