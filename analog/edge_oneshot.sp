* Edge one-shot: the first comparator edge of a symbol raises rclk

* One comparator input. Each edge, either way, opens one of two stacks on the
* dynamic node for three inverter delays: an XOR of the input and its delayed
* copy, folded into the pull-down. The rising side takes the input through a
* pass gate so that both sides open one gate delay after the edge.
.subckt edge_oneshot_input in dyn vdd vss
Nin_p in_n in vdd vdd pmos_slvt l=20n nfin=4 $ 4 fins: complement for the falling stack
Nin_n in_n in vss vss nmos_slvt l=20n nfin=4 $ 4 fins: complement for the falling stack
Npass_n in_t vdd in vss nmos_slvt l=20n nfin=5 $ 5 fins: a rising edge opens its stack as soon as a falling one
Npass_p in_t vss in vdd pmos_slvt l=20n nfin=5 $ 5 fins: as Npass_n

* delayed copies, r3 = !in_t and f3 = !in_n, three gates late
Nr1_p r1 in_t vdd vdd pmos_slvt l=20n nfin=2 $ 2 fins: pulse width delay
Nr1_n r1 in_t vss vss nmos_slvt l=20n nfin=2 $ 2 fins: pulse width delay
Nr2_p r2 r1 vdd vdd pmos_slvt l=20n nfin=2 $ 2 fins: pulse width delay
Nr2_n r2 r1 vss vss nmos_slvt l=20n nfin=2 $ 2 fins: pulse width delay
Nr3_p r3 r2 vdd vdd pmos_slvt l=20n nfin=2 $ 2 fins: pulse width delay
Nr3_n r3 r2 vss vss nmos_slvt l=20n nfin=2 $ 2 fins: pulse width delay
Nf1_p f1 in_n vdd vdd pmos_slvt l=20n nfin=2 $ 2 fins: pulse width delay
Nf1_n f1 in_n vss vss nmos_slvt l=20n nfin=2 $ 2 fins: pulse width delay
Nf2_p f2 f1 vdd vdd pmos_slvt l=20n nfin=2 $ 2 fins: pulse width delay
Nf2_n f2 f1 vss vss nmos_slvt l=20n nfin=2 $ 2 fins: pulse width delay
Nf3_p f3 f2 vdd vdd pmos_slvt l=20n nfin=2 $ 2 fins: pulse width delay
Nf3_n f3 f2 vss vss nmos_slvt l=20n nfin=2 $ 2 fins: pulse width delay

* rising edge: in_t & r3, falling edge: in_n & f3
Nrise_a dyn in_t rise vss vss nmos_slvt l=20n nfin=6 $ 6 fins: discharges dyn within the set time
Nrise_b rise r3 vss vss nmos_slvt l=20n nfin=6 $ 6 fins: series pair
Nfall_a dyn in_n fall vss nmos_slvt l=20n nfin=6 $ 6 fins: discharges dyn within the set time
Nfall_b fall f3 vss vss nmos_slvt l=20n nfin=6 $ 6 fins: series pair

Cw_in_n in_n vss {cwire}
Cw_in_t in_t vss {cwire}
Cw_r1 r1 vss {cwire}
Cw_r2 r2 vss {cwire}
Cw_r3 r3 vss {cwire}
Cw_f1 f1 vss {cwire}
Cw_f2 f2 vss {cwire}
Cw_f3 f3 vss {cwire}
Cw_rise rise vss {cwire}
Cw_fall fall vss {cwire}
.ends edge_oneshot_input

.subckt edge_oneshot a b c rearm cdr_en rclk vdd vss

* set stacks
xa a dyn vdd vss edge_oneshot_input
xb b dyn vdd vss edge_oneshot_input
xc c dyn vdd vss edge_oneshot_input

* precharge
* Npre outweighs two open set stacks, the most that one symbol can open, and
* holds dyn above the output trip while they fight it.
Npre dyn pre_n vdd vdd pmos_slvt l=20n nfin=12 $ 12 fins: wins against two set stacks

* keeper, a weak latch around the output inverter
Nkeep_p dyn rclk vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: holds dyn high, loses to any set stack
Nkeep_n dyn rclk vss vss nmos_lvt l=20n nfin=1 $ 1 fin: holds dyn low until the precharge

* output
Nout_p rclk dyn vdd vdd pmos_slvt l=20n nfin=12 $ 12 fins: fast rclk rise into the hold delay
Nout_n rclk dyn vss vss nmos_slvt l=20n nfin=4 $ 4 fins: rclk fall, not timed

* precharge end
* done trips well below vdd/2, so the precharge ends as soon as dyn is on its
* way up and the keeper completes the rise. done rises slowly after a set, so
* a set that lands just after the release is not precharged again by a rearm
* that is still high.
Ndone_p done dyn vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: slow rise, the hold-off after a set
Ndone_n done dyn vss vss nmos_slvt l=20n nfin=4 $ 4 fins: ends the precharge early

* precharge control, pre_n = !((rearm & done) | hold)
Npq_a pre_n rearm pd vss nmos_slvt l=20n nfin=8 $ 8 fins: series pair, starts the precharge
Npq_b pd done vss vss nmos_slvt l=20n nfin=8 $ 8 fins: series pair
Npq_c pq hold vdd vdd pmos_slvt l=20n nfin=32 $ 32 fins: static, wide so the release sees one device
Npq_d pre_n done pq vdd pmos_slvt l=20n nfin=16 $ 16 fins: sets the release edge R
Npq_e pre_n rearm pq vdd pmos_slvt l=20n nfin=2 $ 2 fins: holds pre_n high until the rearm
Npq_f pre_n hold vss vss nmos_slvt l=20n nfin=2 $ 2 fins: idle and stuck release, not timed

* hold = !(stuck_n & cdr_en)
Nhold_pa hold stuck_n vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: slow path
Nhold_pb hold cdr_en vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: slow path
Nhold_na hold stuck_n hn vss nmos_lvt l=20n nfin=1 $ 1 fin: slow path
Nhold_nb hn cdr_en vss vss nmos_lvt l=20n nfin=1 $ 1 fin: slow path

* stuck-set timer
* The timer charges through Rtimer only while rclk is high and is emptied
* within a few picoseconds of rclk falling, so every normal cycle restarts it.
* It trips about 1.0 ns after rclk rises at tt (0.7 ns at ff_cold), past the
* code-63 delay plus 2 UI at every corner, and then precharges dyn like a
* rearm pulse.
Ntr_p rclk_n rclk vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: timer control
Ntr_n rclk_n rclk vss vss nmos_lvt l=20n nfin=1 $ 1 fin: timer control
Ntc_p tc rclk_n vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: feeds Rtimer while rclk is high
Rtimer tc timer {60k*rscale}
Ntc_n timer rclk_n vss vss nmos_lvt l=20n nfin=4 $ 4 fins: empties Ctimer in a short rclk gap
Ctimer timer vss {20f*cscale}
Nts1_p ts1 timer vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: squares up the slow ramp
Nts1_n ts1 timer vss vss nmos_lvt l=20n nfin=1 $ 1 fin: squares up the slow ramp
Nts2_p ts2 ts1 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: slow path
Nts2_n ts2 ts1 vss vss nmos_lvt l=20n nfin=1 $ 1 fin: slow path
Nts3_p stuck_n ts2 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: slow path
Nts3_n stuck_n ts2 vss vss nmos_lvt l=20n nfin=1 $ 1 fin: slow path

* local wires
Cw_dyn dyn vss {cwire}
Cw_pre_n pre_n vss {cwire}
Cw_pq pq vss {cwire}
Cw_pd pd vss {cwire}
Cw_done done vss {cwire}
Cw_hold hold vss {cwire}
Cw_hn hn vss {cwire}
Cw_rclk_n rclk_n vss {cwire}
Cw_tc tc vss {cwire}
Cw_timer timer vss {cwire}
Cw_ts1 ts1 vss {cwire}
Cw_ts2 ts2 vss {cwire}
Cw_stuck_n stuck_n vss {cwire}
.ends edge_oneshot
