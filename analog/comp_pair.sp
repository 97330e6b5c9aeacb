* comp_pair: wire-pair comparator, CTLE, level shift, transimpedance gain and CMOS restore

.subckt comp_pair inp inn bias_n bias_gm eq1 eq0 en edge out outb vdd vss

* control inverters
Noffp off en vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: static control
Noffn off en vss vss nmos_lvt l=20n nfin=1 $ 1 fin: static control
Ntrim0p trim0_gate eq0 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: static control
Ntrim0n trim0_gate eq0 vss vss nmos_lvt l=20n nfin=1 $ 1 fin: static control
Ntrim1p trim1_gate eq1 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: static control
Ntrim1n trim1_gate eq1 vss vss nmos_lvt l=20n nfin=1 $ 1 fin: static control

* CTLE tails
* The tails copy the beta multiplier's reference device (16 fins, l=40n) at
* 8 times its current. The longer channel keeps their drain conductance from
* shunting the degeneration.
Ntailp src_p bias_gm vdd vdd pmos_slvt l=40n nfin=128 $ 128 fins: 8x the gm reference, about 86 uA, low vdssat
Ntailn src_n bias_gm vdd vdd pmos_slvt l=40n nfin=128 $ 128 fins: as Ntailp

* CTLE input pair
Ninp ctle_n inp src_p vdd pmos_slvt l=20n nfin=80 $ 80 fins: weak enough inversion that gm tracks the reference when hot, 1.7 mV sigma, 1.8 fF a pin
Ninn ctle_p inn src_n vdd pmos_slvt l=20n nfin=80 $ 80 fins: as Ninp

* degeneration
Rs src_p src_n {5.7k*rscale}
Cs src_p src_n {10.42f*cscale}

* zero trim, eq0 adds 3.48 fF and eq1 6.95 fF across the sources
* The switches are kept small on purpose. Their few kOhm of on-resistance
* hide the trim caps near the peak, so the trim moves the zero but leaves
* the peaking within 0.3 dB. The 1 MOhm bleeds only give the floating
* segment nodes a DC level.
Ctrim0p src_p trim0_p {6.96f*cscale}
Ntrim0 trim0_p trim0_gate trim0_n vdd pmos_slvt l=20n nfin=2 $ 2 fins: high on-resistance, flattens peaking over eq
Ctrim0n trim0_n src_n {6.96f*cscale}
Rbleed0p trim0_p src_p {1Meg*rscale}
Rbleed0n trim0_n src_n {1Meg*rscale}
Ctrim1p src_p trim1_p {13.9f*cscale}
Ntrim1 trim1_p trim1_gate trim1_n vdd pmos_slvt l=20n nfin=4 $ 4 fins: twice Ntrim0 for twice the capacitance
Ctrim1n trim1_n src_n {13.9f*cscale}
Rbleed1p trim1_p src_p {1Meg*rscale}
Rbleed1n trim1_n src_n {1Meg*rscale}

* CTLE loads
* 1 kOhm keeps the output near 0.1 V, so the input pair stays out of triode
* at ss_hot, and puts the output pole well above the CTLE's upper pole.
Rloadp ctle_p vss {1k*rscale}
Rloadn ctle_n vss {1k*rscale}

* level shift, PMOS pair with a push-pull mirror
* Sinks take the pair's DC current, so the mirror carries only the signal.
* Each side of the mirror is an inverter like tia1's, and the reference side
* is tied input to output through a pass gate, so shift_diode rests at the
* tia1 trip point at every corner. Both mirror drains then see the same
* voltage, which removed a systematic offset of 4 to 5 mV at ss and ff. While
* off, the pass gate opens and the mirror gates go to vdd, so no inverter
* carries current.
Nshift_tail shift_src bias_gm vdd vdd pmos_slvt l=40n nfin=96 $ 96 fins: 6x the gm reference, about 65 uA
Nshift_out shift_out ctle_n shift_src vdd pmos_rvt l=20n nfin=24 $ 24 fins: 3 mV sigma, rvt lifts shift_src clear of the mirror at the low CTLE level
Nshift_ref shift_diode ctle_p shift_src vdd pmos_rvt l=20n nfin=24 $ 24 fins: as Nshift_out
Nsink_src sink_bias bias_gm vdd vdd pmos_slvt l=40n nfin=16 $ 16 fins: copy of the gm reference
Nsink_ref sink_bias sink_bias vss vss nmos_lvt l=40n nfin=4 $ 4 fins: diode for the sinks
Nsink_diode shift_diode sink_bias vss vss nmos_lvt l=40n nfin=12 $ 12 fins: 3x the reference, half the level-shift tail
Nsink_out shift_out sink_bias vss vss nmos_lvt l=40n nfin=12 $ 12 fins: as Nsink_diode
Nmirror_ref shift_diode mirror_gate vss vss nmos_slvt l=20n nfin=6 $ 6 fins: half of tia1, same flavours and ratio
Nmirror_refp shift_diode mirror_gate vdd vdd pmos_lvt l=20n nfin=3 $ 3 fins: as Nmirror_ref
Nmirror_out shift_out mirror_gate vss vss nmos_slvt l=20n nfin=6 $ 6 fins: matches Nmirror_ref
Nmirror_outp shift_out mirror_gate vdd vdd pmos_lvt l=20n nfin=3 $ 3 fins: matches Nmirror_refp
Nlink_n mirror_gate en shift_diode vss nmos_lvt l=20n nfin=2 $ 2 fins: carries no DC current, only gate charge
Nlink_p mirror_gate off shift_diode vdd pmos_lvt l=20n nfin=2 $ 2 fins: as Nlink_n
Ngate_off mirror_gate en vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: static control
Ndiode_off shift_diode off vss vss nmos_lvt l=20n nfin=1 $ 1 fin: static control
Nshift_off shift_out off vss vss nmos_lvt l=20n nfin=1 $ 1 fin: holds the chain static while off

* transimpedance gain
* Every inverter from here to edge has the same 1:2 ratio, so each input
* sits at the same trip point (about 0.27 V) and the mirror current decides
* edge. The strong NMOS keeps the trip low, which leaves the level-shift pair
* its headroom.
* The stages are wide with low feedback resistance, because the delay after
* the CTLE then varies less with the input slope. tia2 drives both edge and
* the data inverter, so it has tia1's width and 4 kOhm. The feedback
* switches open while off, so no resistor carries current then, and their
* on-resistance is part of the feedback.
Ntia1p tia1 shift_out vdd vdd pmos_lvt l=20n nfin=6 $ 6 fins: holds shift_out at its trip point, a low input impedance against the level-shift drains
Ntia1n tia1 shift_out vss vss nmos_slvt l=20n nfin=12 $ 12 fins: as Ntia1p
Rtia1 tia1 tia1_fb {4k*rscale}
Ntia1_swn tia1_fb en shift_out vss nmos_lvt l=20n nfin=2 $ 2 fins: static switch
Ntia1_swp tia1_fb off shift_out vdd pmos_lvt l=20n nfin=2 $ 2 fins: as Ntia1_swn
Ngainp gain tia1 vdd vdd pmos_lvt l=20n nfin=6 $ 6 fins: transconductance into tia2, sized like tia1
Ngainn gain tia1 vss vss nmos_slvt l=20n nfin=12 $ 12 fins: as Ngainp
Ntia2p tia2 gain vdd vdd pmos_lvt l=20n nfin=6 $ 6 fins: low input impedance for the gain stage, drives the edge and data inverters
Ntia2n tia2 gain vss vss nmos_slvt l=20n nfin=12 $ 12 fins: as Ntia2p
Rtia2 tia2 tia2_fb {4k*rscale}
Ntia2_swn tia2_fb en gain vss nmos_lvt l=20n nfin=2 $ 2 fins: static switch
Ntia2_swp tia2_fb off gain vdd pmos_lvt l=20n nfin=2 $ 2 fins: as Ntia2_swn

* first rail-to-rail stages
* edge drives only the one-shot, and a twin inverter drives the data path.
* The one-shot input is a heavy load that the weak PMOS raises slowly. With
* the splitter on edge a rising out came about 3.5 ps later than a falling
* one at every corner, which cost 4 ps of eye at ss_hot. The twin is kept
* smaller than tia1's width because its own delay grows less from ff_cold to
* ss_hot than the split loads' does, which leaves D room in its window.
* The gate load on tia2 makes up for the smaller twin and a little more. With
* a lighter tia2 the one-shot fired 0.3 to 0.9 ps earlier, and at tt a second
* toggle 40 ps after the first then straddled the precharge release and held
* rclk high for 180 ps. The load also brings the delay spread down.
Nedgep edge tia2 vdd vdd pmos_lvt l=20n nfin=4 $ 4 fins: drives the one-shot input
Nedgen edge tia2 vss vss nmos_slvt l=20n nfin=8 $ 8 fins: as Nedgep
Ndatap data tia2 vdd vdd pmos_lvt l=20n nfin=4 $ 4 fins: part of D, 3 fins let D vary more with slope
Ndatan data tia2 vss vss nmos_slvt l=20n nfin=8 $ 8 fins: as Ndatap, same ratio and trip as edge
Ntia2_loadp vdd tia2 vdd vdd pmos_lvt l=20n nfin=4 $ 4 fins: gate load, see above
Ntia2_loadn vss tia2 vss vss nmos_slvt l=20n nfin=8 $ 8 fins: as Ntia2_loadp

* data delay and complementary split
* split_n is an inverter and split_p a pass gate, so both paths are two stages
* long. D is set by gate loads on slvt devices, because rvt devices spread
* D from 14 ps at ff_cold to 25 ps at ss_hot. D is still counted from edge,
* although the path starts at data, and edge carries the one-shot's input,
* so the benches must load edge with a real one-shot to see D as the lane
* does.
Nsplitn_p split_n data vdd vdd pmos_slvt l=20n nfin=1 $ 1 fin: slow on purpose, sets D
Nsplitn_n split_n data vss vss nmos_slvt l=20n nfin=1 $ 1 fin: as Nsplitn_p
Npass_n data vdd split_p vss nmos_slvt l=20n nfin=1 $ 1 fin: matched to the split_n inverter
Npass_p data vss split_p vdd pmos_slvt l=20n nfin=1 $ 1 fin: as Npass_n
Nsplitn_load vss split_n vss vss nmos_lvt l=20n nfin=18 $ 18 fins: gate load, sets D between 15 and 25 ps on the real loads
Nsplitp_load vss split_p vss vss nmos_lvt l=20n nfin=27 $ 27 fins: gate load, 1.5 times split_n's, aligns outb with out
Noutp out split_n vdd vdd pmos_lvt l=20n nfin=4 $ 4 fins: drives a sampler input pair of 4 fins
Noutn out split_n vss vss nmos_lvt l=20n nfin=4 $ 4 fins: as Noutp
Noutbp outb split_p vdd vdd pmos_lvt l=20n nfin=4 $ 4 fins: as Noutp
Noutbn outb split_p vss vss nmos_lvt l=20n nfin=4 $ 4 fins: as Noutp
Nkeep1p outb out vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: cross-coupled pair pulls out and outb into line
Nkeep1n outb out vss vss nmos_lvt l=20n nfin=2 $ 2 fins: as Nkeep1p
Nkeep2p out outb vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: as Nkeep1p
Nkeep2n out outb vss vss nmos_lvt l=20n nfin=2 $ 2 fins: as Nkeep1p

* wire loads
Cw_off off vss {cwire}
Cw_trim0_gate trim0_gate vss {cwire}
Cw_trim1_gate trim1_gate vss {cwire}
Cw_src_p src_p vss {cwire}
Cw_src_n src_n vss {cwire}
Cw_trim0_p trim0_p vss {cwire}
Cw_trim0_n trim0_n vss {cwire}
Cw_trim1_p trim1_p vss {cwire}
Cw_trim1_n trim1_n vss {cwire}
Cw_ctle_p ctle_p vss {cwire}
Cw_ctle_n ctle_n vss {cwire}
Cw_shift_src shift_src vss {cwire}
Cw_shift_diode shift_diode vss {cwire}
Cw_sink_bias sink_bias vss {cwire}
Cw_mirror_gate mirror_gate vss {cwire}
Cw_shift_out shift_out vss {cwire}
Cw_tia1 tia1 vss {cwire}
Cw_tia1_fb tia1_fb vss {cwire}
Cw_gain gain vss {cwire}
Cw_tia2 tia2 vss {cwire}
Cw_tia2_fb tia2_fb vss {cwire}
Cw_data data vss {cwire}
Cw_split_n split_n vss {cwire}
Cw_split_p split_p vss {cwire}
.ends comp_pair
