* Switchable star termination of the trio

.subckt term_star pad_a pad_b pad_c term_en vdd vss

* enable buffer
Nenn en_n term_en vss vss nmos_lvt l=20n nfin=2 $ 2 fins: light load on the control line
Nenp en_n term_en vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: as Nenn
Ngaten gate en_n vss vss nmos_lvt l=20n nfin=8 $ 8 fins: static control, so the switch gates may take about a ns
Ngatep gate en_n vdd vdd pmos_lvt l=20n nfin=8 $ 8 fins: as Ngaten

* The switch sits on the star side of each resistor. The star stays at the trio's
* common mode (0.2 V) whatever state the wires hold, so the switch sees a nearly
* fixed gate drive, and its drain capacitance is the only part the pad sees.
Ra pad_a leg_a {43.8*rscale}
Rb pad_b leg_b {43.8*rscale}
Rc pad_c leg_c {43.8*rscale}
Nswa leg_a gate star vss nmos_slvt l=20n nfin=960 $ 960 fins: about 6 Ohm of the 50 with the star at 0.2 V
Nswb leg_b gate star vss nmos_slvt l=20n nfin=960 $ 960 fins: as Nswa
Nswc leg_c gate star vss nmos_slvt l=20n nfin=960 $ 960 fins: as Nswa

* star decoupling
Cstar star vss {2p*cscale}

* local wiring
Cw_en_n en_n vss {cwire}
Cw_gate gate vss {cwire}
Cw_leg_a leg_a vss {cwire}
Cw_leg_b leg_b vss {cwire}
Cw_leg_c leg_c vss {cwire}
Cw_star star vss {cwire}
.ends term_star
