* StrongARM sampler with NAND set-reset output latch

.subckt sampler_sa clk d db q qb vdd vss

* clocked tail and input pair
Ntail tail clk vss vss nmos_slvt l=20n nfin=4 $ 4 fins: sets the discharge rate, half the clk pin budget
Nind xd d tail vss nmos_slvt l=20n nfin=4 $ 4 fins: within the comparator's drive
Nindb xdb db tail vss nmos_slvt l=20n nfin=4 $ 4 fins: matches Nind

* regenerative latch
Nlatd outd outdb xd vss nmos_slvt l=20n nfin=2 $ 2 fins: keeps the out nodes light
Nlatdb outdb outd xdb vss nmos_slvt l=20n nfin=2 $ 2 fins: matches Nlatd
Nplatd outd outdb vdd vdd pmos_slvt l=20n nfin=2 $ 2 fins: holds the losing side at vdd
Nplatdb outdb outd vdd vdd pmos_slvt l=20n nfin=2 $ 2 fins: matches Nplatd

* precharge while clk is low
Nprd outd clk vdd vdd pmos_slvt l=20n nfin=1 $ 1 fin: has the whole low phase
Nprdb outdb clk vdd vdd pmos_slvt l=20n nfin=1 $ 1 fin: as Nprd
Nprxd xd clk vdd vdd pmos_slvt l=20n nfin=1 $ 1 fin: clears the inner node between decisions
Nprxdb xdb clk vdd vdd pmos_slvt l=20n nfin=1 $ 1 fin: as Nprxd

* set-reset latch, outd low sets q
Npq1 q outd vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: drives q into the demux
Npq2 q qb vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: holding side only
Nq1 q outd nq vss nmos_lvt l=20n nfin=2 $ 2 fins: stacked pull-down
Nq2 nq qb vss vss nmos_lvt l=20n nfin=2 $ 2 fins: stacked pull-down
Npqb1 qb outdb vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: as Npq1
Npqb2 qb q vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: as Npq2
Nqb1 qb outdb nqb vss nmos_lvt l=20n nfin=2 $ 2 fins: as Nq1
Nqb2 nqb q vss vss nmos_lvt l=20n nfin=2 $ 2 fins: as Nq2

* local wiring
Cw_tail tail vss {cwire}
Cw_xd xd vss {cwire}
Cw_xdb xdb vss {cwire}
Cw_outd outd vss {cwire}
Cw_outdb outdb vss {cwire}
Cw_nq nq vss {cwire}
Cw_nqb nqb vss {cwire}
.ends sampler_sa
