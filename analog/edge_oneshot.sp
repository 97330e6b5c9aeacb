* Edge one-shot: the first comparator edge of a symbol raises rclk

* One comparator input. Each edge, either way, opens one of two stacks on the
* dynamic node for three inverter delays: an XOR of the input and its delayed
* copy, folded into the pull-down. The rising side takes the input through a
* pass gate so that both sides open one gate delay after the edge.
.subckt edge_oneshot_input in dyn busy_n vdd vss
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

* busy_n = !((in_t & r3) | (in_n & f3)), low while either stack is open
Nbz_na busy_n in_t bz_r vss nmos_slvt l=20n nfin=4 $ 4 fins: reports an open stack about a gate after dyn starts to fall
Nbz_nb bz_r r3 vss vss nmos_slvt l=20n nfin=4 $ 4 fins: series pair
Nbz_nc busy_n in_n bz_f vss nmos_slvt l=20n nfin=4 $ 4 fins: as Nbz_na
Nbz_nd bz_f f3 vss vss nmos_slvt l=20n nfin=4 $ 4 fins: series pair
Nbz_pa bz_p in_t vdd vdd pmos_slvt l=20n nfin=2 $ 2 fins: end of busy, sets how long a masked pulse holds the reset
Nbz_pb bz_p r3 vdd vdd pmos_slvt l=20n nfin=2 $ 2 fins: as Nbz_pa
Nbz_pc busy_n in_n bz_p vdd pmos_slvt l=20n nfin=2 $ 2 fins: as Nbz_pa
Nbz_pd busy_n f3 bz_p vdd pmos_slvt l=20n nfin=2 $ 2 fins: as Nbz_pa

Cw_in_n in_n vss {cwire}
Cw_in_t in_t vss {cwire}
Cw_busy_n busy_n vss {cwire}
Cw_bz_r bz_r vss {cwire}
Cw_bz_f bz_f vss {cwire}
Cw_bz_p bz_p vss {cwire}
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
xa a dyn busy_a vdd vss edge_oneshot_input
xb b dyn busy_b vdd vss edge_oneshot_input
xc c dyn busy_c vdd vss edge_oneshot_input

* dyn
Npre dyn pre_n vdd vdd pmos_slvt l=20n nfin=20 $ 20 fins: the three-gate reset leaves dyn at 0.575 V at tt, 0.529 V at the lowest (ff, 100 C, 0.665 V), 77 mV or more above the held loop balance
Nkeep dyn held vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: holds dyn high while armed, loses to any set stack

* set completion
* Once held rises, Nfb finishes the discharge of dyn, so a set that has
* tripped held ends as a whole rclk cycle. Nfb_b turns it off for the reset.
Nfb_a dyn held fbs vss nmos_slvt l=20n nfin=5 $ 5 fins: pulls a part-way dyn to ground within a few gate delays
Nfb_b fbs pre_n vss vss nmos_slvt l=20n nfin=5 $ 5 fins: series pair, off during the reset

* dyn sense
* held trips at least three sigma of mismatch above rclk's low-band exit, so
* Nfb finishes every set that lifts rclk, and the loop of held, Nkeep and Nfb
* balances well below the dyn a reset leaves, so Nfb finishes no other set.
Nsense_p held dyn vdd vdd pmos_slvt l=20n nfin=5 $ 5 fins: held at vdd/2 at dyn 0.445 V at tt (0.409 to 0.457 V over the corners), 25 mV or 3.5 sigma or more above rclk's exit
Nsense_pl held dyn vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: trims the trip 2 mV higher, as a sixth slvt fin made catches at the boundary late at ff_cold
Nsense_n held dyn vss vss nmos_lvt l=20n nfin=1 $ 1 fin: weak, so the trip sits high

* output
Nout_p rclk dyn vdd vdd pmos_slvt l=20n nfin=12 $ 12 fins: fast rclk rise into the hold delay; rclk leaves 20% of vdd at dyn 0.416 V at tt (0.379 to 0.431 V over the corners)
Nout_n rclk dyn vss vss nmos_slvt l=20n nfin=4 $ 4 fins: a wider pull-down lowers the exit but costs the code-0 edge

* busy = !(busy_a & busy_b & busy_c), high while any set stack is open
Nbusy_pa busy busy_a vdd vdd pmos_slvt l=20n nfin=6 $ 6 fins: fast rise into the reset gate
Nbusy_pb busy busy_b vdd vdd pmos_slvt l=20n nfin=6 $ 6 fins: as Nbusy_pa
Nbusy_pc busy busy_c vdd vdd pmos_slvt l=20n nfin=6 $ 6 fins: as Nbusy_pa
Nbusy_na busy busy_a bu1 vss nmos_slvt l=20n nfin=4 $ 4 fins: series stack, end of busy
Nbusy_nb bu1 busy_b bu2 vss nmos_slvt l=20n nfin=4 $ 4 fins: series stack
Nbusy_nc bu2 busy_c vss vss nmos_slvt l=20n nfin=4 $ 4 fins: series stack

* reset, pre_n = !((rearm & rearm_late) | hold | (busy & reset))
* The reset is a pulse of three gate delays from the rising edge of rearm,
* whatever the state it resets. It lasts longer only while a set pulse is in
* flight, so that the release never cuts a pulse part-way: a pulse that
* opened before the release is masked whole. A pulse that opens just as the
* release comes is decided in the loop of pre_n and reset.
Nrd1_p rearm_d1 rearm vdd vdd pmos_slvt l=20n nfin=2 $ 2 fins: reset width
Nrd1_n rearm_d1 rearm vss vss nmos_slvt l=20n nfin=3 $ 3 fins: reset width
Nrd2_p rearm_d2 rearm_d1 vdd vdd pmos_slvt l=20n nfin=6 $ 6 fins: reset width, drives the wide last stage
Nrd2_n rearm_d2 rearm_d1 vss vss nmos_slvt l=20n nfin=2 $ 2 fins: end of pulse, not timed
Nrd3_p rearm_late rearm_d2 vdd vdd pmos_slvt l=20n nfin=4 $ 4 fins: re-arms the pulse logic, not timed
Nrd3_n rearm_late rearm_d2 vss vss nmos_slvt l=20n nfin=16 $ 16 fins: sharp release into 40 fins of gates
Npq_a pre_n rearm pd vss nmos_slvt l=20n nfin=16 $ 16 fins: series pair, starts the reset early
Npq_b pd rearm_late vss vss nmos_slvt l=20n nfin=16 $ 16 fins: series pair
Npq_i pre_n busy pb vss nmos_slvt l=20n nfin=6 $ 6 fins: holds the reset while a set pulse is in flight
Npq_j pb reset vss vss nmos_slvt l=20n nfin=6 $ 6 fins: series pair, only once the reset has begun
Npq_f pre_n hold vss vss nmos_slvt l=20n nfin=2 $ 2 fins: idle and stuck reset, not timed
Npq_c pq hold vdd vdd pmos_slvt l=20n nfin=32 $ 32 fins: static, wide so the release sees the devices below
Npq_d pq2 rearm_late pq vdd pmos_slvt l=20n nfin=24 $ 24 fins: sets the release edge
Npq_e pq2 rearm pq vdd pmos_slvt l=20n nfin=2 $ 2 fins: holds pre_n high until the rearm
Npq_g pre_n busy pq2 vdd pmos_slvt l=20n nfin=24 $ 24 fins: release once no set pulse is in flight
Npq_h pre_n reset pq2 vdd pmos_slvt l=20n nfin=8 $ 8 fins: holds the release against a later busy
Nreset_p reset pre_n vdd vdd pmos_slvt l=20n nfin=3 $ 3 fins: drives Nreset and the busy hold
Nreset_n reset pre_n vss vss nmos_slvt l=20n nfin=3 $ 3 fins: one gate delay past the release

* rclk reset
* rclk is pulled down from the rearm to one gate past the release, so it
* reaches its low band before a set caught just after the release can raise
* it again. The stuck timer's hold drives it as well.
Nreset_a rclk rearm vss vss nmos_slvt l=20n nfin=12 $ 12 fins: starts the rclk fall at the rearm, two gates ahead of reset
Nreset rclk reset vss vss nmos_slvt l=20n nfin=8 $ 8 fins: holds rclk low against a dyn that is still low

* hold = !(stuck_n & cdr_en)
Nhold_pa hold stuck_n vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: slow path
Nhold_pb hold cdr_en vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: slow path
Nhold_na hold stuck_n hn vss nmos_lvt l=20n nfin=1 $ 1 fin: slow path
Nhold_nb hn cdr_en vss vss nmos_lvt l=20n nfin=1 $ 1 fin: slow path

* stuck timer
* The timer charges through Rtimer unless rclk is clearly low, and is emptied
* within a few picoseconds once it is, so every normal cycle restarts it. Its
* inverter trips low, so rclk resting part-way counts as set. It trips about
* 1.0 ns after rclk rises at tt (0.7 ns at ff_cold) and then holds the reset,
* which precharges dyn, turns Nfb off and pulls rclk down, until rclk falls.
Ntr_p rclk_n rclk vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: trips below vdd/2
Ntr_n rclk_n rclk vss vss nmos_lvt l=20n nfin=3 $ 3 fins: trips below vdd/2
Ntc_p tc rclk_n vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: feeds Rtimer while rclk is not low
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
Cw_held held vss {cwire}
Cw_fbs fbs vss {cwire}
Cw_pre_n pre_n vss {cwire}
Cw_pq pq vss {cwire}
Cw_pq2 pq2 vss {cwire}
Cw_pb pb vss {cwire}
Cw_busy busy vss {cwire}
Cw_bu1 bu1 vss {cwire}
Cw_bu2 bu2 vss {cwire}
Cw_pd pd vss {cwire}
Cw_reset reset vss {cwire}
Cw_rearm_d1 rearm_d1 vss {cwire}
Cw_rearm_d2 rearm_d2 vss {cwire}
Cw_rearm_late rearm_late vss {cwire}
Cw_hold hold vss {cwire}
Cw_hn hn vss {cwire}
Cw_rclk_n rclk_n vss {cwire}
Cw_tc tc vss {cwire}
Cw_timer timer vss {cwire}
Cw_ts1 ts1 vss {cwire}
Cw_ts2 ts2 vss {cwire}
Cw_stuck_n stuck_n vss {cwire}
.ends edge_oneshot
