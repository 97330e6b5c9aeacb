* Coded hold delay: rclk rising edge to dclk, 64 codes

* One switched load. In a full row the load hangs on its own bus through the
* column switch or on the next row's bus through the spare switch, never
* neither, so the column lines can count through a later row without
* changing the load of a full one. In the row being filled the next bus is
* open, so the spare switch connects nothing. Every bus is emptied after each
* delay end, open or not, so no unit carries charge into a later code.
.subckt hold_delay_unit bus next column column_n vdd vss
Ncolumn load column bus vss nmos_slvt l=20n nfin=2 $ 2 fins: unit switch
Nspare load column_n next vss nmos_slvt l=20n nfin=2 $ 2 fins: same channel as the column switch
Cload load vss {0.5f*cscale}
Cw_load load vss {cwire}
.ends hold_delay_unit

* Three-bit thermometer: level k is high when the value exceeds k
.subckt hold_delay_thermometer bit2 bit1 bit0 level0 level1 level2 level3 level4 level5 level6 vdd vss
* inputs
Na bit2_n bit2 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: static line
Nb bit2_n bit2 vss vss nmos_lvt l=20n nfin=1 $ 1 fin: static line
Nc bit1_n bit1 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: static line
Nd bit1_n bit1 vss vss nmos_lvt l=20n nfin=1 $ 1 fin: static line

* low pair, inverted: either_n = !(bit1 | bit0), both_n = !(bit1 & bit0)
Ne1 either_n bit1 ne vdd pmos_lvt l=20n nfin=1 $ 1 fin: static line
Ne2 ne bit0 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: static line
Ne3 either_n bit1 vss vss nmos_lvt l=20n nfin=1 $ 1 fin: static line
Ne4 either_n bit0 vss vss nmos_lvt l=20n nfin=1 $ 1 fin: static line
Nb1 both_n bit1 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: static line
Nb2 both_n bit0 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: static line
Nb3 both_n bit1 nb vss nmos_lvt l=20n nfin=1 $ 1 fin: static line
Nb4 nb bit0 vss vss nmos_lvt l=20n nfin=1 $ 1 fin: static line

* level0 = bit2 | bit1 | bit0
Np0a level0 bit2_n vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: static line
Np0b level0 either_n vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: static line
Nn0a level0 bit2_n n0 vss nmos_lvt l=20n nfin=1 $ 1 fin: static line
Nn0b n0 either_n vss vss nmos_lvt l=20n nfin=1 $ 1 fin: static line

* level1 = bit2 | bit1
Np1a level1 bit2_n vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: static line
Np1b level1 bit1_n vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: static line
Nn1a level1 bit2_n n1 vss nmos_lvt l=20n nfin=1 $ 1 fin: static line
Nn1b n1 bit1_n vss vss nmos_lvt l=20n nfin=1 $ 1 fin: static line

* level2 = bit2 | (bit1 & bit0)
Np2a level2 bit2_n vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: static line
Np2b level2 both_n vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: static line
Nn2a level2 bit2_n n2 vss nmos_lvt l=20n nfin=1 $ 1 fin: static line
Nn2b n2 both_n vss vss nmos_lvt l=20n nfin=1 $ 1 fin: static line

* level3 = bit2
Np3 level3 bit2_n vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: static line
Nn3 level3 bit2_n vss vss nmos_lvt l=20n nfin=1 $ 1 fin: static line

* level4 = bit2 & (bit1 | bit0)
Np4a p4 bit2_n vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: static line
Np4b level4 either_n p4 vdd pmos_lvt l=20n nfin=1 $ 1 fin: static line
Nn4a level4 bit2_n vss vss nmos_lvt l=20n nfin=1 $ 1 fin: static line
Nn4b level4 either_n vss vss nmos_lvt l=20n nfin=1 $ 1 fin: static line

* level5 = bit2 & bit1
Np5a p5 bit2_n vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: static line
Np5b level5 bit1_n p5 vdd pmos_lvt l=20n nfin=1 $ 1 fin: static line
Nn5a level5 bit2_n vss vss nmos_lvt l=20n nfin=1 $ 1 fin: static line
Nn5b level5 bit1_n vss vss nmos_lvt l=20n nfin=1 $ 1 fin: static line

* level6 = bit2 & bit1 & bit0
Np6a p6 bit2_n vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: static line
Np6b level6 both_n p6 vdd pmos_lvt l=20n nfin=1 $ 1 fin: static line
Nn6a level6 bit2_n vss vss nmos_lvt l=20n nfin=1 $ 1 fin: static line
Nn6b level6 both_n vss vss nmos_lvt l=20n nfin=1 $ 1 fin: static line

* local wires
Cw_bit2_n bit2_n vss {cwire}
Cw_bit1_n bit1_n vss {cwire}
Cw_either_n either_n vss {cwire}
Cw_both_n both_n vss {cwire}
Cw_ne ne vss {cwire}
Cw_nb nb vss {cwire}
Cw_n0 n0 vss {cwire}
Cw_n1 n1 vss {cwire}
Cw_n2 n2 vss {cwire}
Cw_p4 p4 vss {cwire}
Cw_p5 p5 vss {cwire}
Cw_p6 p6 vss {cwire}
.ends hold_delay_thermometer

.subckt hold_delay rclk code5 code4 code3 code2 code1 code0 bias_n dclk rearm vdd vss

* code decode
xrows code5 code4 code3 row0 row1 row2 row3 row4 row5 row6 vdd vss hold_delay_thermometer
xcolumns code2 code1 code0 col0 col1 col2 col3 col4 col5 col6 vdd vss hold_delay_thermometer

* column complements for the spare switches
Ncol0_p col0_n col0 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: static line
Ncol0_n col0_n col0 vss vss nmos_lvt l=20n nfin=1 $ 1 fin: static line
Ncol1_p col1_n col1 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: static line
Ncol1_n col1_n col1 vss vss nmos_lvt l=20n nfin=1 $ 1 fin: static line
Ncol2_p col2_n col2 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: static line
Ncol2_n col2_n col2 vss vss nmos_lvt l=20n nfin=1 $ 1 fin: static line
Ncol3_p col3_n col3 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: static line
Ncol3_n col3_n col3 vss vss nmos_lvt l=20n nfin=1 $ 1 fin: static line
Ncol4_p col4_n col4 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: static line
Ncol4_n col4_n col4 vss vss nmos_lvt l=20n nfin=1 $ 1 fin: static line
Ncol5_p col5_n col5 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: static line
Ncol5_n col5_n col5 vss vss nmos_lvt l=20n nfin=1 $ 1 fin: static line
Ncol6_p col6_n col6 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: static line
Ncol6_n col6_n col6 vss vss nmos_lvt l=20n nfin=1 $ 1 fin: static line

* ramp bias
* The ramp current is a plain mirror of bias_n. The receiver trip follows
* vdd/2 and the output conductance of the source adds supply gain of its own,
* so a vdd/R share in the diode current only made the supply shift worse.
* The wide diode leaves Nmirror enough drain voltage to hold its current.
Nmirror bias_p bias_n vss vss nmos_lvt l=20n nfin=6 $ 6 fins: 30 uA at 5 uA a fin
Ndiode bias_p bias_p vdd vdd pmos_lvt l=20n nfin=4 $ 4 fins: reference for the ramp source
Cdecap bias_p vdd {20f*cscale}

* ramp run latch, rin = !(rclk | (run & ok)), run = !rin
* The ramp keeps running after rclk falls, until the delay end trips y,
* because the rearm releases the one-shot ahead of the sampling edge. At low
* codes y can trip before the release, and the ramp then restarts as a retry
* while rclk is still high. That ramp must stop with rclk, or it gives a
* second dclk, so a delay end seen while rclk is high (retry) clears ok
* until the run ends.
Nrin_pa rin_p rclk vdd vdd pmos_slvt l=20n nfin=6 $ 6 fins: series pair, drives the reset
Nrin_pb rin ok rin_p vdd pmos_slvt l=20n nfin=6 $ 6 fins: series pair, ends the run at the delay end
Nrin_pc rin run rin_p vdd pmos_slvt l=20n nfin=2 $ 2 fins: idle state, not timed
Nrin_n rin rclk vss vss nmos_slvt l=20n nfin=10 $ 10 fins: starts the ramp, wins back the code-0 edge
Nrin_na rin ok rin_n vss nmos_slvt l=20n nfin=2 $ 2 fins: holds the run, not timed
Nrin_nb rin_n run vss vss nmos_slvt l=20n nfin=2 $ 2 fins: holds the run, not timed
Nrun_p run rin vdd vdd pmos_slvt l=20n nfin=2 $ 2 fins: latch feedback and the y gate
Nrun_n run rin vss vss nmos_slvt l=20n nfin=2 $ 2 fins: latch feedback and the y gate

* retry marker, retry_n = !((empty & rearm) | (retry & run))
* A delay end that comes while the rearm is still high sets the marker. In
* normal operation the run ends at that delay end anyway. rearm falls a few
* picoseconds after rclk, before a next symbol's rclk can rise.
Nrt_pa retry_q empty vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: slow path
Nrt_pb retry_q rearm vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: slow path
Nrt_pc retry_n retry retry_q vdd pmos_lvt l=20n nfin=1 $ 1 fin: slow path
Nrt_pd retry_n run retry_q vdd pmos_lvt l=20n nfin=1 $ 1 fin: slow path
Nrt_na retry_n empty retry_a vss nmos_slvt l=20n nfin=2 $ 2 fins: sets the marker early in the delay end
Nrt_nb retry_a rearm vss vss nmos_slvt l=20n nfin=2 $ 2 fins: as Nrt_na
Nrt_nc retry_n retry retry_h vss nmos_lvt l=20n nfin=1 $ 1 fin: holds the marker
Nrt_nd retry_h run vss vss nmos_lvt l=20n nfin=1 $ 1 fin: holds the marker
Nrv_p retry retry_n vdd vdd pmos_slvt l=20n nfin=1 $ 1 fin: slow path
Nrv_n retry retry_n vss vss nmos_slvt l=20n nfin=1 $ 1 fin: slow path

* ok = !(empty | retry)
Nok_pa ok_p empty vdd vdd pmos_slvt l=20n nfin=4 $ 4 fins: series pair, restores ok before a next symbol
Nok_pb ok retry ok_p vdd pmos_slvt l=20n nfin=4 $ 4 fins: series pair
Nok_na ok empty vss vss nmos_slvt l=20n nfin=4 $ 4 fins: ends the run at the delay end
Nok_nb ok retry vss vss nmos_lvt l=20n nfin=1 $ 1 fin: retry, not timed

* starved ramp: slow rise through the source, fast fall through Nreset
Nsource starve bias_p vdd vdd pmos_lvt l=20n nfin=14 $ 14 fins: ramp current, mirrors the diode
Nswitch ramp rin starve vdd pmos_lvt l=20n nfin=14 $ 14 fins: matches the source
Nreset ramp rin vss vss nmos_lvt l=20n nfin=8 $ 8 fins: holds the ramp low between runs

* early reset
* The ramp and every bus are emptied from the delay end on, while empty (the
* inverse of y) is high, and not only once rclk falls. The next symbol can
* raise rclk a few picoseconds after the release, and a ramp that starts from
* partly charged buses samples it early. empty has its own inverter so that
* its 48 fins of gate stay off the dclk path.
Nreset_early ramp empty vss vss nmos_lvt l=20n nfin=16 $ 16 fins: empties the ramp from the delay end

* rearm, trip = !(ramp & rclk)
* trip is skewed to fall well below the y trip, so the one-shot is released
* ahead of the sampling edge by a share of the ramp. That moves the catch
* limit about one data delay ahead of dclk at the trained codes.
* rearm stays high until rclk falls, so it ends a few gates after the
* one-shot's reset has taken rclk down. If the ramp empties first, rearm
* drops, the ramp starts again while rclk is high and the next trip rearms
* once more, so the clock cannot stop.
Ntrip_na trip ramp trip_a vss nmos_slvt l=20n nfin=6 $ 6 fins: against the 1-fin Ntrip_pa, trips low on the ramp
Ntrip_nb trip_a rclk vss vss nmos_slvt l=20n nfin=4 $ 4 fins: series pair, light load on rclk
Ntrip_pa trip ramp vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: weak, so the rearm trips ahead of y
Ntrip_pb trip rclk vdd vdd pmos_slvt l=20n nfin=6 $ 6 fins: ends the rearm soon after rclk falls, before a next rclk
Nrearm_p rearm trip vdd vdd pmos_slvt l=20n nfin=8 $ 8 fins: drives the one-shot reset gates
Nrearm_n rearm trip vss vss nmos_slvt l=20n nfin=6 $ 6 fins: ends the rearm

* dclk latch, y = !((ramp & run) | (dclk_set & dclk_live))
Ny_na y ramp y_a vss nmos_slvt l=20n nfin=4 $ 4 fins: faster y fall for the code-0 edge
Ny_nb y_a run vss vss nmos_slvt l=20n nfin=3 $ 3 fins: series pair
Ny_nc y dclk_set y_b vss nmos_slvt l=20n nfin=2 $ 2 fins: holds y
Ny_nd y_b dclk_live vss vss nmos_slvt l=20n nfin=2 $ 2 fins: ends the hold
Ny_pa y ramp y_p vdd pmos_slvt l=20n nfin=3 $ 3 fins: light load on the ramp
Ny_pb y run y_p vdd pmos_slvt l=20n nfin=3 $ 3 fins: fast rise when the run ends
Ny_pc y_p dclk_set vdd vdd pmos_slvt l=20n nfin=8 $ 8 fins: keeps the y trip near a plain NAND, above the rearm trip
Ny_pd y_p dclk_live vdd vdd pmos_slvt l=20n nfin=8 $ 8 fins: ends the hold
Nds_p dclk_set y vdd vdd pmos_slvt l=20n nfin=8 $ 8 fins: fast rise into the dclk buffer
Nempty_p empty y vdd vdd pmos_slvt l=20n nfin=6 $ 6 fins: early reset, kept off the dclk path
Nempty_n empty y vss vss nmos_slvt l=20n nfin=3 $ 3 fins: ends the early reset in time for a next symbol's ramp
Nds_n dclk_set y vss vss nmos_slvt l=20n nfin=4 $ 4 fins: latch feedback
Ndl_p dclk_live dclk_set vdd vdd pmos_slvt l=20n nfin=1 $ 1 fin: early reset time
Ndl_n dclk_live dclk_set vss vss nmos_slvt l=20n nfin=4 $ 4 fins: ends the early reset before a set caught just after the release raises rclk

* dclk stretch, dclk = dclk_set | late
* y holds only until shortly after the release, because it also drives the
* early reset, and that must end before the next symbol raises rclk. late
* falls about 15 ps after dclk_set and keeps dclk high for the sampler.
Nlate1_p late1 dclk_set vdd vdd pmos_slvt l=20n nfin=1 $ 1 fin: slow fall of late
Nlate1_n late1 dclk_set vss vss nmos_slvt l=20n nfin=2 $ 2 fins: fast rise of late
Nlate2_p late late1 vdd vdd pmos_slvt l=20n nfin=2 $ 2 fins: fast rise of late
Nlate2_n late late1 vss vss nmos_lvt l=20n nfin=1 $ 1 fin: slow fall of late

* dclk driver
* A faster buffer moves the sampling edge earlier but not the release, so each
* picosecond taken from the code-0 edge here is lost from the catch margin.
Nbuf_pa dclk_n dclk_set buf_p vdd pmos_slvt l=20n nfin=6 $ 6 fins: series pair, not timed
Nbuf_pb buf_p late vdd vdd pmos_slvt l=20n nfin=6 $ 6 fins: series pair
Nbuf_na dclk_n dclk_set vss vss nmos_slvt l=20n nfin=8 $ 8 fins: fast fall into the driver
Nbuf_nb dclk_n late vss vss nmos_slvt l=20n nfin=2 $ 2 fins: holds dclk high through the stretch
Ndclk_p dclk dclk_n vdd vdd pmos_slvt l=20n nfin=12 $ 12 fins: three sampler clocks and the demux
Ndclk_n dclk dclk_n vss vss nmos_slvt l=20n nfin=10 $ 10 fins: three sampler clocks and the demux

* switched loads, one bus a row
* row 0
Nbus0 bus0 vdd ramp vss nmos_slvt l=20n nfin=8 $ 8 fins: always on, matches the other buses
Nempty0 bus0 rin vss vss nmos_lvt l=20n nfin=2 $ 2 fins: empties the bus and its units between runs
Nempty_early0 bus0 empty vss vss nmos_lvt l=20n nfin=4 $ 4 fins: empties the bus from the delay end
Cw_bus0 bus0 vss {cwire}
xu00 bus0 bus1 col0 col0_n vdd vss hold_delay_unit
xu01 bus0 bus1 col1 col1_n vdd vss hold_delay_unit
xu02 bus0 bus1 col2 col2_n vdd vss hold_delay_unit
xu03 bus0 bus1 col3 col3_n vdd vss hold_delay_unit
xu04 bus0 bus1 col4 col4_n vdd vss hold_delay_unit
xu05 bus0 bus1 col5 col5_n vdd vss hold_delay_unit
xu06 bus0 bus1 col6 col6_n vdd vss hold_delay_unit

* row 1
Nbus1 bus1 row0 ramp vss nmos_slvt l=20n nfin=6 $ 6 fins: carries seven units
Nempty1 bus1 rin vss vss nmos_lvt l=20n nfin=2 $ 2 fins: empties the bus and its units between runs
Nempty_early1 bus1 empty vss vss nmos_lvt l=20n nfin=4 $ 4 fins: empties the bus from the delay end
Cw_bus1 bus1 vss {cwire}
xu10 bus1 bus2 col0 col0_n vdd vss hold_delay_unit
xu11 bus1 bus2 col1 col1_n vdd vss hold_delay_unit
xu12 bus1 bus2 col2 col2_n vdd vss hold_delay_unit
xu13 bus1 bus2 col3 col3_n vdd vss hold_delay_unit
xu14 bus1 bus2 col4 col4_n vdd vss hold_delay_unit
xu15 bus1 bus2 col5 col5_n vdd vss hold_delay_unit
xu16 bus1 bus2 col6 col6_n vdd vss hold_delay_unit

* row 2
Nbus2 bus2 row1 ramp vss nmos_slvt l=20n nfin=6 $ 6 fins: carries seven units
Nempty2 bus2 rin vss vss nmos_lvt l=20n nfin=2 $ 2 fins: empties the bus and its units between runs
Nempty_early2 bus2 empty vss vss nmos_lvt l=20n nfin=4 $ 4 fins: empties the bus from the delay end
Cw_bus2 bus2 vss {cwire}
xu20 bus2 bus3 col0 col0_n vdd vss hold_delay_unit
xu21 bus2 bus3 col1 col1_n vdd vss hold_delay_unit
xu22 bus2 bus3 col2 col2_n vdd vss hold_delay_unit
xu23 bus2 bus3 col3 col3_n vdd vss hold_delay_unit
xu24 bus2 bus3 col4 col4_n vdd vss hold_delay_unit
xu25 bus2 bus3 col5 col5_n vdd vss hold_delay_unit
xu26 bus2 bus3 col6 col6_n vdd vss hold_delay_unit

* row 3
Nbus3 bus3 row2 ramp vss nmos_slvt l=20n nfin=6 $ 6 fins: carries seven units
Nempty3 bus3 rin vss vss nmos_lvt l=20n nfin=2 $ 2 fins: empties the bus and its units between runs
Nempty_early3 bus3 empty vss vss nmos_lvt l=20n nfin=4 $ 4 fins: empties the bus from the delay end
Cw_bus3 bus3 vss {cwire}
xu30 bus3 bus4 col0 col0_n vdd vss hold_delay_unit
xu31 bus3 bus4 col1 col1_n vdd vss hold_delay_unit
xu32 bus3 bus4 col2 col2_n vdd vss hold_delay_unit
xu33 bus3 bus4 col3 col3_n vdd vss hold_delay_unit
xu34 bus3 bus4 col4 col4_n vdd vss hold_delay_unit
xu35 bus3 bus4 col5 col5_n vdd vss hold_delay_unit
xu36 bus3 bus4 col6 col6_n vdd vss hold_delay_unit

* row 4
Nbus4 bus4 row3 ramp vss nmos_slvt l=20n nfin=6 $ 6 fins: carries seven units
Nempty4 bus4 rin vss vss nmos_lvt l=20n nfin=2 $ 2 fins: empties the bus and its units between runs
Nempty_early4 bus4 empty vss vss nmos_lvt l=20n nfin=4 $ 4 fins: empties the bus from the delay end
Cw_bus4 bus4 vss {cwire}
xu40 bus4 bus5 col0 col0_n vdd vss hold_delay_unit
xu41 bus4 bus5 col1 col1_n vdd vss hold_delay_unit
xu42 bus4 bus5 col2 col2_n vdd vss hold_delay_unit
xu43 bus4 bus5 col3 col3_n vdd vss hold_delay_unit
xu44 bus4 bus5 col4 col4_n vdd vss hold_delay_unit
xu45 bus4 bus5 col5 col5_n vdd vss hold_delay_unit
xu46 bus4 bus5 col6 col6_n vdd vss hold_delay_unit

* row 5
Nbus5 bus5 row4 ramp vss nmos_slvt l=20n nfin=6 $ 6 fins: carries seven units
Nempty5 bus5 rin vss vss nmos_lvt l=20n nfin=2 $ 2 fins: empties the bus and its units between runs
Nempty_early5 bus5 empty vss vss nmos_lvt l=20n nfin=4 $ 4 fins: empties the bus from the delay end
Cw_bus5 bus5 vss {cwire}
xu50 bus5 bus6 col0 col0_n vdd vss hold_delay_unit
xu51 bus5 bus6 col1 col1_n vdd vss hold_delay_unit
xu52 bus5 bus6 col2 col2_n vdd vss hold_delay_unit
xu53 bus5 bus6 col3 col3_n vdd vss hold_delay_unit
xu54 bus5 bus6 col4 col4_n vdd vss hold_delay_unit
xu55 bus5 bus6 col5 col5_n vdd vss hold_delay_unit
xu56 bus5 bus6 col6 col6_n vdd vss hold_delay_unit

* row 6
Nbus6 bus6 row5 ramp vss nmos_slvt l=20n nfin=6 $ 6 fins: carries seven units
Nempty6 bus6 rin vss vss nmos_lvt l=20n nfin=2 $ 2 fins: empties the bus and its units between runs
Nempty_early6 bus6 empty vss vss nmos_lvt l=20n nfin=4 $ 4 fins: empties the bus from the delay end
Cw_bus6 bus6 vss {cwire}
xu60 bus6 bus7 col0 col0_n vdd vss hold_delay_unit
xu61 bus6 bus7 col1 col1_n vdd vss hold_delay_unit
xu62 bus6 bus7 col2 col2_n vdd vss hold_delay_unit
xu63 bus6 bus7 col3 col3_n vdd vss hold_delay_unit
xu64 bus6 bus7 col4 col4_n vdd vss hold_delay_unit
xu65 bus6 bus7 col5 col5_n vdd vss hold_delay_unit
xu66 bus6 bus7 col6 col6_n vdd vss hold_delay_unit

* row 7 never fills, so its spare switches hold idle units at vss
Nbus7 bus7 row6 ramp vss nmos_slvt l=20n nfin=6 $ 6 fins: carries seven units
Nempty7 bus7 rin vss vss nmos_lvt l=20n nfin=2 $ 2 fins: empties the bus and its units between runs
Nempty_early7 bus7 empty vss vss nmos_lvt l=20n nfin=4 $ 4 fins: empties the bus from the delay end
Cw_bus7 bus7 vss {cwire}
xu70 bus7 vss col0 col0_n vdd vss hold_delay_unit
xu71 bus7 vss col1 col1_n vdd vss hold_delay_unit
xu72 bus7 vss col2 col2_n vdd vss hold_delay_unit
xu73 bus7 vss col3 col3_n vdd vss hold_delay_unit
xu74 bus7 vss col4 col4_n vdd vss hold_delay_unit
xu75 bus7 vss col5 col5_n vdd vss hold_delay_unit
xu76 bus7 vss col6 col6_n vdd vss hold_delay_unit

* local wires
Cw_bias_p bias_p vss {cwire}
Cw_rin rin vss {cwire}
Cw_rin_p rin_p vss {cwire}
Cw_rin_n rin_n vss {cwire}
Cw_run run vss {cwire}
Cw_retry retry vss {cwire}
Cw_retry_n retry_n vss {cwire}
Cw_retry_q retry_q vss {cwire}
Cw_retry_a retry_a vss {cwire}
Cw_retry_h retry_h vss {cwire}
Cw_ok ok vss {cwire}
Cw_ok_p ok_p vss {cwire}
Cw_starve starve vss {cwire}
Cw_ramp ramp vss {cwire}
Cw_trip trip vss {cwire}
Cw_trip_a trip_a vss {cwire}
Cw_y y vss {cwire}
Cw_y_a y_a vss {cwire}
Cw_y_b y_b vss {cwire}
Cw_y_p y_p vss {cwire}
Cw_dclk_set dclk_set vss {cwire}
Cw_empty empty vss {cwire}
Cw_dclk_live dclk_live vss {cwire}
Cw_dclk_n dclk_n vss {cwire}
Cw_buf_p buf_p vss {cwire}
Cw_late1 late1 vss {cwire}
Cw_late late vss {cwire}
Cw_row0 row0 vss {cwire}
Cw_row1 row1 vss {cwire}
Cw_row2 row2 vss {cwire}
Cw_row3 row3 vss {cwire}
Cw_row4 row4 vss {cwire}
Cw_row5 row5 vss {cwire}
Cw_row6 row6 vss {cwire}
Cw_col0 col0 vss {cwire}
Cw_col1 col1 vss {cwire}
Cw_col2 col2 vss {cwire}
Cw_col3 col3 vss {cwire}
Cw_col4 col4 vss {cwire}
Cw_col5 col5 vss {cwire}
Cw_col6 col6 vss {cwire}
Cw_col0_n col0_n vss {cwire}
Cw_col1_n col1_n vss {cwire}
Cw_col2_n col2_n vss {cwire}
Cw_col3_n col3_n vss {cwire}
Cw_col4_n col4_n vss {cwire}
Cw_col5_n col5_n vss {cwire}
Cw_col6_n col6_n vss {cwire}
.ends hold_delay
