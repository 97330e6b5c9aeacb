* bias_gen: bench current mirror and constant-gm reference

.subckt bias_gen ibias bias_en bias_n bias_gm vdd vss

* enable inverter
Noffp off bias_en vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: static control
Noffn off bias_en vss vss nmos_lvt l=20n nfin=1 $ 1 fin: static control

* bench current
* The bench current always flows in. While off it is dumped to vss through
* Nbias_off, so the pin never floats up.
Rpin ibias bias_n {1k*rscale}
Ndiode bias_n bias_n vss vss nmos_lvt l=20n nfin=4 $ 4 fins: 5 uA a fin for every user mirror
Nbias_off bias_n off vss vss nmos_lvt l=20n nfin=2 $ 2 fins: takes the 20 uA under 60 mV while off

* beta multiplier
* Nref1 is the gm reference, the same device as the CTLE tails, and Rref is
* the same kind of resistor as Rs, so gm*Rs holds over corners.
Nref1 bias_gm bias_gm vdd vdd pmos_slvt l=40n nfin=16 $ 16 fins: gm reference, 1/8 of a CTLE tail
Nref4 loop bias_gm degen vdd pmos_slvt l=40n nfin=64 $ 64 fins: K = 4
Rref vdd degen {5.5k*rscale}
Nsink1 bias_gm loop vss vss nmos_lvt l=20n nfin=2 $ 2 fins: 1:1 with Nsink4
Nsink4 loop loop vss vss nmos_lvt l=20n nfin=2 $ 2 fins: diode of the loop mirror, keeps loop near 0.34 V
Cdecouple bias_gm vdd {10f*cscale}

* start-up kick
* While the loop is dead, loop sits low and kick is high, so a 20 uA copy of
* the bench current pulls bias_gm down. Once the loop runs (loop near 0.34 V)
* the kick inverter has tripped and the kick is open. Keep the trip well under
* the running loop level. A 2-fin pull-down left 0.6 uA of kick on at ff_cold.
* The kick source is bias_n, so it is off while disabled.
Nkick_up kick loop vdd vdd pmos_rvt l=40n nfin=1 $ 1 fin: weak, about 1 uA while running
Nkick_down kick loop vss vss nmos_lvt l=20n nfin=4 $ 4 fins: trip point well below the running loop level
Nkick_switch bias_gm kick kick_src vss nmos_lvt l=20n nfin=2 $ 2 fins: switch for the kick current
Nkick_source kick_src bias_n vss vss nmos_lvt l=20n nfin=4 $ 4 fins: 20 uA kick

* off state
Ngm_off bias_gm bias_en vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: holds bias_gm at vdd while off
Nloop_off loop off vss vss nmos_lvt l=20n nfin=1 $ 1 fin: holds the loop mirror off

* wire loads
Cw_off off vss {cwire}
Cw_degen degen vss {cwire}
Cw_loop loop vss {cwire}
Cw_kick kick vss {cwire}
Cw_kick_src kick_src vss {cwire}
.ends bias_gen
