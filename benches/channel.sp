* dhotrio bench channel: transmitter, three-drop flex trio, receiver supply and bias

* Every piece here belongs to the testbench, so none of it takes rscale or cscale.
* Node 0 is the board ground.


* transmitter legs and pads
* The lane deck writes the PWL sources (0.0, 0.2 or 0.4 V, 20 ps edges) on src_a..src_c.
.subckt tx_trio src_a src_b src_c a b c
Rleg_a src_a a 50
Rleg_b src_b b 50
Rleg_c src_c c 50
Cpad_a a 0 150f
Cpad_b b 0 150f
Cpad_c c 0 150f
.ends tx_trio


* one section of the flex trio
* Three traces over a ground plane, B in the middle. The values are per metre.
* Each section puts 90% of its delay into ideal lines and the rest, with the
* loss and part of the coupling, into a lumped RLGC stage.
.subckt flex_section a b c fa fb fc params: length=3m

* capacitance
* cg is each trace to the plane and cm1 each neighbour pair. cm1 = 0.18 cg and
* cm2 (A to C, shielded by B) = 0.025 cg, scaled for 50 ohm odd-mode impedance
* between A and B at 4 GHz.
.param cg=74.4p cm1=13.4p cm2=1.86p

* inductance
* We take the dielectric as homogeneous, so L is inv(C) times tinf squared and
* every mode travels at tinf. There is then no far-end crosstalk.
.param tinf=5.36n
.param lsa=327.5n lsb=295.8n lab=45.15n lac=13.54n
.param kab={lab/sqrt(lsa*lsb)} kac={lac/lsa}

* conductor loss
* rdc is 18 um by 80 um copper. The skin term rskin*sqrt(f) is 165 ohm/m at 1 GHz.
* Three R-L branches add rk = ask*rskin*sqrt(fsk) above their corners fsk. Corners
* and factors are a least-squares fit to rdc + rskin*sqrt(f) from 100 MHz to 30 GHz
* (within 7%).
.param rdc=12 rskin=5.21m twopi=6.283185307
.param fs1=94.7meg fs2=1.242g fs3=12.59g as1=1.733 as2=1.028 as3=1.126
.param rs1={as1*rskin*sqrt(fs1)} rs2={as2*rskin*sqrt(fs2)} rs3={as3*rskin*sqrt(fs3)}

* dielectric loss
* G = 2*pi*f*tand*C. Two series R-C branches across each capacitance to ground and
* between neighbours hold adk*tand of it, with corners fdk, fitted to G from 1 to
* 30 GHz (within 21%). The A-C capacitance is 2% of the total and gets none.
.param tand=0.008 fd1=661meg fd2=13.6g ad1=2.295 ad2=1.959
.param dg1={ad1*tand*cg*length} dg2={ad2*tand*cg*length}
.param dm1={ad1*tand*cm1*length} dm2={ad2*tand*cm1*length}

* split
* tand = 0.008 is taken for the polyimide. cg, tinf and rskin were then tuned against
* the continuous line in model/channel.py for 4.0 dB pair loss (3.5 dB of it in
* the copper), 5.5 ps/mm and 50 ohm at 4 GHz. The skin branches' internal
* inductance and the dielectric branches add the 0.14 ps/mm above tinf.
* Sections of 3 mm stay within 0.2 dB of the continuous line up to 25 GHz.
* Sections of 4 mm would be 0.8 dB off there.
.param bulk=0.9 td={bulk*tinf*length} lump={(1-bulk)*length}

* bulk delay
* A line to ground per trace and a line between every pair give the coupled
* homogeneous line exactly, because its admittance matrix is C/tinf. Note that
* these lines form loops of shorts at DC, so an .ac point at 0 Hz is singular
* with KLU. Start .ac sweeps above 0 Hz.
Tga a 0 ta 0 z0={tinf/cg} td={td} rel=10
Tgb b 0 tb 0 z0={tinf/cg} td={td} rel=10
Tgc c 0 tc 0 z0={tinf/cg} td={td} rel=10
Tab a b ta tb z0={tinf/cm1} td={td} rel=10
Tbc b c tb tc z0={tinf/cm1} td={td} rel=10
Tca c a tc ta z0={tinf/cm2} td={td} rel=10

* series resistance and skin branches
Rdc_a ta sa0 {rdc*length}
Rs1_a sa0 sa1 {rs1*length}
Ls1_a sa0 sa1 {rs1*length/(twopi*fs1)}
Rs2_a sa1 sa2 {rs2*length}
Ls2_a sa1 sa2 {rs2*length/(twopi*fs2)}
Rs3_a sa2 sa3 {rs3*length}
Ls3_a sa2 sa3 {rs3*length/(twopi*fs3)}

Rdc_b tb sb0 {rdc*length}
Rs1_b sb0 sb1 {rs1*length}
Ls1_b sb0 sb1 {rs1*length/(twopi*fs1)}
Rs2_b sb1 sb2 {rs2*length}
Ls2_b sb1 sb2 {rs2*length/(twopi*fs2)}
Rs3_b sb2 sb3 {rs3*length}
Ls3_b sb2 sb3 {rs3*length/(twopi*fs3)}

Rdc_c tc sc0 {rdc*length}
Rs1_c sc0 sc1 {rs1*length}
Ls1_c sc0 sc1 {rs1*length/(twopi*fs1)}
Rs2_c sc1 sc2 {rs2*length}
Ls2_c sc1 sc2 {rs2*length/(twopi*fs2)}
Rs3_c sc2 sc3 {rs3*length}
Ls3_c sc2 sc3 {rs3*length/(twopi*fs3)}

* lumped inductance and coupling
La sa3 fa {lsa*lump}
Lb sb3 fb {lsb*lump}
Lc sc3 fc {lsa*lump}
Kab La Lb {kab}
Kbc Lb Lc {kab}
Kca Lc La {kac}

* lumped capacitance
* Half of it sits on each side of the series branch. With all of it at one end
* the ladder was 0.6 dB off the continuous line at 25 GHz and 4 dB off at 30 GHz.
Cg_a ta 0 {cg*lump/2}
Cg_b tb 0 {cg*lump/2}
Cg_c tc 0 {cg*lump/2}
Cm_ab ta tb {cm1*lump/2}
Cm_bc tb tc {cm1*lump/2}
Cm_ca tc ta {cm2*lump/2}
Cg_fa fa 0 {cg*lump/2}
Cg_fb fb 0 {cg*lump/2}
Cg_fc fc 0 {cg*lump/2}
Cm_fab fa fb {cm1*lump/2}
Cm_fbc fb fc {cm1*lump/2}
Cm_fca fc fa {cm2*lump/2}

* dielectric branches to ground
Rd1_ga fa da1 {1/(twopi*fd1*dg1)}
Cd1_ga da1 0 {dg1}
Rd2_ga fa da2 {1/(twopi*fd2*dg2)}
Cd2_ga da2 0 {dg2}
Rd1_gb fb db1 {1/(twopi*fd1*dg1)}
Cd1_gb db1 0 {dg1}
Rd2_gb fb db2 {1/(twopi*fd2*dg2)}
Cd2_gb db2 0 {dg2}
Rd1_gc fc dc1 {1/(twopi*fd1*dg1)}
Cd1_gc dc1 0 {dg1}
Rd2_gc fc dc2 {1/(twopi*fd2*dg2)}
Cd2_gc dc2 0 {dg2}

* dielectric branches between neighbours
Rd1_ab fa dab1 {1/(twopi*fd1*dm1)}
Cd1_ab dab1 fb {dm1}
Rd2_ab fa dab2 {1/(twopi*fd2*dm2)}
Cd2_ab dab2 fb {dm2}
Rd1_bc fb dbc1 {1/(twopi*fd1*dm1)}
Cd1_bc dbc1 fc {dm1}
Rd2_bc fb dbc2 {1/(twopi*fd2*dm2)}
Cd2_bc dbc2 fc {dm2}

.ends flex_section


* 12 mm of flex
.subckt flex_segment a b c fa fb fc
x1 a b c n1a n1b n1c flex_section
x2 n1a n1b n1c n2a n2b n2c flex_section
x3 n2a n2b n2c n3a n3b n3c flex_section
x4 n3a n3b n3c fa fb fc flex_section
.ends flex_segment


* drop: 3 mm stub to 150 fF of pad and ESD
.subckt flex_stub a b c pad_a pad_b pad_c
x1 a b c pad_a pad_b pad_c flex_section length=3m
Cpad_a pad_a 0 150f
Cpad_b pad_b 0 150f
Cpad_c pad_c 0 150f
.ends flex_stub


* 120 mm of flex with no drops
.subckt flex_line a b c fa fb fc
x1 a b c n12a n12b n12c flex_segment
x2 n12a n12b n12c n24a n24b n24c flex_segment
x3 n24a n24b n24c n36a n36b n36c flex_segment
x4 n36a n36b n36c n48a n48b n48c flex_segment
x5 n48a n48b n48c n60a n60b n60c flex_segment
x6 n60a n60b n60c n72a n72b n72c flex_segment
x7 n72a n72b n72c n84a n84b n84c flex_segment
x8 n84a n84b n84c n96a n96b n96c flex_segment
x9 n96a n96b n96c n108a n108b n108c flex_segment
x10 n108a n108b n108c fa fb fc flex_segment
.ends flex_line


* the bench channel: flex trio with drops at 96, 108 and 120 mm
* The receiver terminates at pad_a..pad_c. The inner drops are left unterminated.
.subckt flex_trio a b c pad_a pad_b pad_c
+ drop96_a drop96_b drop96_c drop108_a drop108_b drop108_c
x1 a b c n12a n12b n12c flex_segment
x2 n12a n12b n12c n24a n24b n24c flex_segment
x3 n24a n24b n24c n36a n36b n36c flex_segment
x4 n36a n36b n36c n48a n48b n48c flex_segment
x5 n48a n48b n48c n60a n60b n60c flex_segment
x6 n60a n60b n60c n72a n72b n72c flex_segment
x7 n72a n72b n72c n84a n84b n84c flex_segment
x8 n84a n84b n84c n96a n96b n96c flex_segment
xdrop96 n96a n96b n96c drop96_a drop96_b drop96_c flex_stub
x9 n96a n96b n96c n108a n108b n108c flex_segment
xdrop108 n108a n108b n108c drop108_a drop108_b drop108_c flex_stub
x10 n108a n108b n108c n120a n120b n120c flex_segment
xdrop120 n120a n120b n120c pad_a pad_b pad_c flex_stub
.ends flex_trio


* receiver supply package and on-die decoupling
.subckt rx_package vdd_board vdd_die vss
Lpkg vdd_board pkg 0.5n
Rpkg pkg vdd_die 0.2
Cdecap vdd_die esr 100p
Resr esr vss 1
.ends rx_package


* bench bias current into ibias
.subckt bench_bias ibias vss
Ibench vss ibias 20u
Rsource ibias vss 1meg
.ends bench_bias
