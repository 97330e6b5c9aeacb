sampler_sa and demux4 at 8 GSym/s
.param vdd=0.7 rscale=1 cscale=1 cwire=0.15f

.subckt bench_inv a y vdd vss nf=1 pf=1
Nn y a vss vss nmos_lvt l=20n nfin={nf}
Np y a vdd vdd pmos_lvt l=20n nfin={pf}
.ends bench_inv

* comparator output stand-in, 12 to 15 ps edges into the sampler
.subckt bench_driver src y vdd vss
R1 src a 200
x1 a b vdd vss bench_inv nf=1 pf=1
x2 b y vdd vss bench_inv nf=2 pf=2
Cw_a a vss {cwire}
Cw_b b vss {cwire}
Croute y vss 1f
.ends bench_driver

* logic input, 3 fins of gate
.subckt bench_load a vdd vss
x1 a y vdd vss bench_inv nf=1 pf=2
Cw_a a vss {cwire}
.ends bench_load

* supplies, with the samplers and the demux on their own sources
Vdd vdd 0 {vdd}
Vss vss 0 0
Vsampler vdd_sampler 0 {vdd}
Vdemux vdd_demux 0 {vdd}

* dclk buffer, 8 GHz with about 30 ps high
Vclk clk_src 0 pulse(0 {vdd} 245p 10p 10p 20p 125p)
Rclk clk_src clk_in 200
xck1 clk_in clk_n vdd vss bench_inv nf=2 pf=2
xck2 clk_n dclk vdd vss bench_inv nf=6 pf=6
Cw_clk_n clk_n vss {cwire}
Cw_dclk dclk vss {cwire}

* data for the three lanes, each edge 60 ps ahead of its sampling edge
xda src_d_a d_a vdd vss bench_driver
xdba src_db_a db_a vdd vss bench_driver
xdb src_d_b d_b vdd vss bench_driver
xdbb src_db_b db_b vdd vss bench_driver
xdc src_d_c d_c vdd vss bench_driver
xdbc src_db_c db_c vdd vss bench_driver
Cw_d_a d_a vss {cwire}
Cw_db_a db_a vss {cwire}
Cw_d_b d_b vss {cwire}
Cw_db_b db_b vss {cwire}
Cw_d_c d_c vss {cwire}
Cw_db_c db_c vss {cwire}

* samplers and demux
xsa dclk d_a db_a q_a qb_a vdd_sampler vss sampler_sa
xsb dclk d_b db_b q_b qb_b vdd_sampler vss sampler_sa
xsc dclk d_c db_c q_c qb_c vdd_sampler vss sampler_sa
xdemux dclk q_a q_b q_c sym11 sym10 sym9 sym8 sym7 sym6 sym5 sym4 sym3 sym2 sym1 sym0
+ sym_clk vdd_demux vss demux4
Cw_q_a q_a vss {cwire}
Cw_q_b q_b vss {cwire}
Cw_q_c q_c vss {cwire}
Cw_qb_a qb_a vss {cwire}
Cw_qb_b qb_b vss {cwire}
Cw_qb_c qb_c vss {cwire}

* logic inputs on the demux outputs
xl0 sym0 vdd vss bench_load
xl1 sym1 vdd vss bench_load
xl2 sym2 vdd vss bench_load
xl3 sym3 vdd vss bench_load
xl4 sym4 vdd vss bench_load
xl5 sym5 vdd vss bench_load
xl6 sym6 vdd vss bench_load
xl7 sym7 vdd vss bench_load
xl8 sym8 vdd vss bench_load
xl9 sym9 vdd vss bench_load
xl10 sym10 vdd vss bench_load
xl11 sym11 vdd vss bench_load
xlclk sym_clk vdd vss bench_load

* fourth sampler for the setup and hold scan, loaded as a demux input
xds src_d_scan d_scan vdd vss bench_driver
xdbs src_db_scan db_scan vdd vss bench_driver
xscan dclk d_scan db_scan q_scan qb_scan vdd vss sampler_sa
xlscan q_scan q_scan_n vdd vss bench_inv nf=1 pf=1
Cw_d_scan d_scan vss {cwire}
Cw_db_scan db_scan vss {cwire}
Cw_q_scan q_scan vss {cwire}
Cw_qb_scan qb_scan vss {cwire}

.tran 0.5p 9250p 0 1p

* data sources: lanes a, b and c carry PRBS7 at three offsets
Vd_a src_d_a 0 pwl(
+ 0p {vdd} 310p {vdd} 320p 0 685p 0 695p {vdd} 1185p {vdd} 1195p 0 1435p 0 1445p {vdd}
+ 1560p {vdd} 1570p 0 1935p 0 1945p {vdd} 2060p {vdd} 2070p 0 2185p 0 2195p {vdd}
+ 2435p {vdd} 2445p 0 2685p 0 2695p {vdd} 3060p {vdd} 3070p 0 3185p 0 3195p {vdd}
+ 3310p {vdd} 3320p 0 3435p 0 3445p {vdd} 3560p {vdd} 3570p 0 3810p 0 3820p {vdd}
+ 4435p {vdd} 4445p 0 4560p 0 4570p {vdd} 4685p {vdd} 4695p 0 5185p 0 5195p {vdd}
+ 5560p {vdd} 5570p 0 5935p 0 5945p {vdd} 6060p {vdd} 6070p 0 6310p 0 6320p {vdd}
+ 6435p {vdd} 6445p 0 6685p 0 6695p {vdd} 6935p {vdd} 6945p 0 7060p 0 7070p {vdd}
+ 7310p {vdd} 7320p 0 7435p 0 7445p {vdd} 7560p {vdd} 7570p 0 7685p 0 7695p {vdd}
+ 7935p {vdd} 7945p 0 8060p 0 8070p {vdd} 8560p {vdd} 8570p 0 8685p 0 8695p {vdd}
+ 8935p {vdd} 8945p 0)
Vdb_a src_db_a 0 pwl(
+ 0p 0 310p 0 320p {vdd} 685p {vdd} 695p 0 1185p 0 1195p {vdd} 1435p {vdd} 1445p 0 1560p 0
+ 1570p {vdd} 1935p {vdd} 1945p 0 2060p 0 2070p {vdd} 2185p {vdd} 2195p 0 2435p 0
+ 2445p {vdd} 2685p {vdd} 2695p 0 3060p 0 3070p {vdd} 3185p {vdd} 3195p 0 3310p 0
+ 3320p {vdd} 3435p {vdd} 3445p 0 3560p 0 3570p {vdd} 3810p {vdd} 3820p 0 4435p 0
+ 4445p {vdd} 4560p {vdd} 4570p 0 4685p 0 4695p {vdd} 5185p {vdd} 5195p 0 5560p 0
+ 5570p {vdd} 5935p {vdd} 5945p 0 6060p 0 6070p {vdd} 6310p {vdd} 6320p 0 6435p 0
+ 6445p {vdd} 6685p {vdd} 6695p 0 6935p 0 6945p {vdd} 7060p {vdd} 7070p 0 7310p 0
+ 7320p {vdd} 7435p {vdd} 7445p 0 7560p 0 7570p {vdd} 7685p {vdd} 7695p 0 7935p 0
+ 7945p {vdd} 8060p {vdd} 8070p 0 8560p 0 8570p {vdd} 8685p {vdd} 8695p 0 8935p 0
+ 8945p {vdd})
Vd_b src_d_b 0 pwl(
+ 0p {vdd} 560p {vdd} 570p 0 935p 0 945p {vdd} 1060p {vdd} 1070p 0 1310p 0 1320p {vdd}
+ 1435p {vdd} 1445p 0 1685p 0 1695p {vdd} 1935p {vdd} 1945p 0 2060p 0 2070p {vdd}
+ 2310p {vdd} 2320p 0 2435p 0 2445p {vdd} 2560p {vdd} 2570p 0 2685p 0 2695p {vdd}
+ 2935p {vdd} 2945p 0 3060p 0 3070p {vdd} 3560p {vdd} 3570p 0 3685p 0 3695p {vdd}
+ 3935p {vdd} 3945p 0 4310p 0 4320p {vdd} 4560p {vdd} 4570p 0 4685p 0 4695p {vdd}
+ 4810p {vdd} 4820p 0 5060p 0 5070p {vdd} 5185p {vdd} 5195p 0 5310p 0 5320p {vdd}
+ 5685p {vdd} 5695p 0 5810p 0 5820p {vdd} 6185p {vdd} 6195p 0 6435p 0 6445p {vdd}
+ 6685p {vdd} 6695p 0 6935p 0 6945p {vdd} 7060p {vdd} 7070p 0 7185p 0 7195p {vdd}
+ 7310p {vdd} 7320p 0 7435p 0 7445p {vdd} 7560p {vdd} 7570p 0 7685p 0 7695p {vdd}
+ 8560p {vdd} 8570p 0)
Vdb_b src_db_b 0 pwl(
+ 0p 0 560p 0 570p {vdd} 935p {vdd} 945p 0 1060p 0 1070p {vdd} 1310p {vdd} 1320p 0 1435p 0
+ 1445p {vdd} 1685p {vdd} 1695p 0 1935p 0 1945p {vdd} 2060p {vdd} 2070p 0 2310p 0
+ 2320p {vdd} 2435p {vdd} 2445p 0 2560p 0 2570p {vdd} 2685p {vdd} 2695p 0 2935p 0
+ 2945p {vdd} 3060p {vdd} 3070p 0 3560p 0 3570p {vdd} 3685p {vdd} 3695p 0 3935p 0
+ 3945p {vdd} 4310p {vdd} 4320p 0 4560p 0 4570p {vdd} 4685p {vdd} 4695p 0 4810p 0
+ 4820p {vdd} 5060p {vdd} 5070p 0 5185p 0 5195p {vdd} 5310p {vdd} 5320p 0 5685p 0
+ 5695p {vdd} 5810p {vdd} 5820p 0 6185p 0 6195p {vdd} 6435p {vdd} 6445p 0 6685p 0
+ 6695p {vdd} 6935p {vdd} 6945p 0 7060p 0 7070p {vdd} 7185p {vdd} 7195p 0 7310p 0
+ 7320p {vdd} 7435p {vdd} 7445p 0 7560p 0 7570p {vdd} 7685p {vdd} 7695p 0 8560p 0
+ 8570p {vdd})
Vd_c src_d_c 0 pwl(
+ 0p {vdd} 435p {vdd} 445p 0 685p 0 695p {vdd} 810p {vdd} 820p 0 935p 0 945p {vdd}
+ 1060p {vdd} 1070p 0 1185p 0 1195p {vdd} 1310p {vdd} 1320p 0 1435p 0 1445p {vdd}
+ 2310p {vdd} 2320p 0 3060p 0 3070p {vdd} 3185p {vdd} 3195p 0 3810p 0 3820p {vdd}
+ 4060p {vdd} 4070p 0 4560p 0 4570p {vdd} 4685p {vdd} 4695p 0 4810p 0 4820p {vdd}
+ 4935p {vdd} 4945p 0 5310p 0 5320p {vdd} 5810p {vdd} 5820p 0 6060p 0 6070p {vdd}
+ 6185p {vdd} 6195p 0 6560p 0 6570p {vdd} 6685p {vdd} 6695p 0 6810p 0 6820p {vdd}
+ 7060p {vdd} 7070p 0 7310p 0 7320p {vdd} 7685p {vdd} 7695p 0 7810p 0 7820p {vdd}
+ 7935p {vdd} 7945p 0 8060p 0 8070p {vdd} 8185p {vdd} 8195p 0 8435p 0 8445p {vdd}
+ 9060p {vdd} 9070p 0)
Vdb_c src_db_c 0 pwl(
+ 0p 0 435p 0 445p {vdd} 685p {vdd} 695p 0 810p 0 820p {vdd} 935p {vdd} 945p 0 1060p 0
+ 1070p {vdd} 1185p {vdd} 1195p 0 1310p 0 1320p {vdd} 1435p {vdd} 1445p 0 2310p 0
+ 2320p {vdd} 3060p {vdd} 3070p 0 3185p 0 3195p {vdd} 3810p {vdd} 3820p 0 4060p 0
+ 4070p {vdd} 4560p {vdd} 4570p 0 4685p 0 4695p {vdd} 4810p {vdd} 4820p 0 4935p 0
+ 4945p {vdd} 5310p {vdd} 5320p 0 5810p 0 5820p {vdd} 6060p {vdd} 6070p 0 6185p 0
+ 6195p {vdd} 6560p {vdd} 6570p 0 6685p 0 6695p {vdd} 6810p {vdd} 6820p 0 7060p 0
+ 7070p {vdd} 7310p {vdd} 7320p 0 7685p 0 7695p {vdd} 7810p {vdd} 7820p 0 7935p 0
+ 7945p {vdd} 8060p {vdd} 8070p 0 8185p 0 8195p {vdd} 8435p {vdd} 8445p 0 9060p 0
+ 9070p {vdd})

* scan data, toggling at every edge
Vd_scan src_d_scan 0 pwl(
+ 0p {vdd} 310p {vdd} 320p 0 479p 0 489p {vdd} 604.5p {vdd} 614.5p 0 730p 0 740p {vdd}
+ 855.5p {vdd} 865.5p 0 981p 0 991p {vdd} 1106.5p {vdd} 1116.5p 0 1232p 0 1242p {vdd}
+ 1357.5p {vdd} 1367.5p 0 1483p 0 1493p {vdd} 1608.5p {vdd} 1618.5p 0 1734p 0 1744p {vdd}
+ 1859.5p {vdd} 1869.5p 0 1985p 0 1995p {vdd} 2110.5p {vdd} 2120.5p 0 2236p 0 2246p {vdd}
+ 2361.5p {vdd} 2371.5p 0 2487p 0 2497p {vdd} 2612.5p {vdd} 2622.5p 0 2738p 0 2748p {vdd}
+ 2863.5p {vdd} 2873.5p 0 2989p 0 2999p {vdd} 3114.5p {vdd} 3124.5p 0 3240p 0 3250p {vdd}
+ 3365.5p {vdd} 3375.5p 0 3491p 0 3501p {vdd} 3616.5p {vdd} 3626.5p 0 3742p 0 3752p {vdd}
+ 3867.5p {vdd} 3877.5p 0 3993p 0 4003p {vdd} 4118.5p {vdd} 4128.5p 0 4244p 0 4254p {vdd}
+ 4369.5p {vdd} 4379.5p 0 4495p 0 4505p {vdd} 4620.5p {vdd} 4630.5p 0 4746p 0 4756p {vdd}
+ 4871.5p {vdd} 4881.5p 0 4997p 0 5007p {vdd} 5122.5p {vdd} 5132.5p 0 5248p 0 5258p {vdd}
+ 5373.5p {vdd} 5383.5p 0 5499p 0 5509p {vdd} 5624.5p {vdd} 5634.5p 0 5750p 0 5760p {vdd}
+ 5875.5p {vdd} 5885.5p 0 6001p 0 6011p {vdd} 6126.5p {vdd} 6136.5p 0 6252p 0 6262p {vdd}
+ 6377.5p {vdd} 6387.5p 0 6503p 0 6513p {vdd} 6628.5p {vdd} 6638.5p 0 6754p 0 6764p {vdd}
+ 6879.5p {vdd} 6889.5p 0 7005p 0 7015p {vdd} 7130.5p {vdd} 7140.5p 0 7256p 0 7266p {vdd}
+ 7381.5p {vdd} 7391.5p 0 7507p 0 7517p {vdd} 7632.5p {vdd} 7642.5p 0 7758p 0 7768p {vdd}
+ 7883.5p {vdd} 7893.5p 0 8009p 0 8019p {vdd} 8134.5p {vdd} 8144.5p 0 8260p 0 8270p {vdd}
+ 8385.5p {vdd} 8395.5p 0 8511p 0 8521p {vdd} 8560p {vdd} 8570p 0 8685p 0 8695p {vdd}
+ 8810p {vdd} 8820p 0 8935p 0 8945p {vdd} 9060p {vdd} 9070p 0)
Vdb_scan src_db_scan 0 pwl(
+ 0p 0 310p 0 320p {vdd} 479p {vdd} 489p 0 604.5p 0 614.5p {vdd} 730p {vdd} 740p 0 855.5p 0
+ 865.5p {vdd} 981p {vdd} 991p 0 1106.5p 0 1116.5p {vdd} 1232p {vdd} 1242p 0 1357.5p 0
+ 1367.5p {vdd} 1483p {vdd} 1493p 0 1608.5p 0 1618.5p {vdd} 1734p {vdd} 1744p 0 1859.5p 0
+ 1869.5p {vdd} 1985p {vdd} 1995p 0 2110.5p 0 2120.5p {vdd} 2236p {vdd} 2246p 0 2361.5p 0
+ 2371.5p {vdd} 2487p {vdd} 2497p 0 2612.5p 0 2622.5p {vdd} 2738p {vdd} 2748p 0 2863.5p 0
+ 2873.5p {vdd} 2989p {vdd} 2999p 0 3114.5p 0 3124.5p {vdd} 3240p {vdd} 3250p 0 3365.5p 0
+ 3375.5p {vdd} 3491p {vdd} 3501p 0 3616.5p 0 3626.5p {vdd} 3742p {vdd} 3752p 0 3867.5p 0
+ 3877.5p {vdd} 3993p {vdd} 4003p 0 4118.5p 0 4128.5p {vdd} 4244p {vdd} 4254p 0 4369.5p 0
+ 4379.5p {vdd} 4495p {vdd} 4505p 0 4620.5p 0 4630.5p {vdd} 4746p {vdd} 4756p 0 4871.5p 0
+ 4881.5p {vdd} 4997p {vdd} 5007p 0 5122.5p 0 5132.5p {vdd} 5248p {vdd} 5258p 0 5373.5p 0
+ 5383.5p {vdd} 5499p {vdd} 5509p 0 5624.5p 0 5634.5p {vdd} 5750p {vdd} 5760p 0 5875.5p 0
+ 5885.5p {vdd} 6001p {vdd} 6011p 0 6126.5p 0 6136.5p {vdd} 6252p {vdd} 6262p 0 6377.5p 0
+ 6387.5p {vdd} 6503p {vdd} 6513p 0 6628.5p 0 6638.5p {vdd} 6754p {vdd} 6764p 0 6879.5p 0
+ 6889.5p {vdd} 7005p {vdd} 7015p 0 7130.5p 0 7140.5p {vdd} 7256p {vdd} 7266p 0 7381.5p 0
+ 7391.5p {vdd} 7507p {vdd} 7517p 0 7632.5p 0 7642.5p {vdd} 7758p {vdd} 7768p 0 7883.5p 0
+ 7893.5p {vdd} 8009p {vdd} 8019p 0 8134.5p 0 8144.5p {vdd} 8260p {vdd} 8270p 0 8385.5p 0
+ 8395.5p {vdd} 8511p {vdd} 8521p 0 8560p 0 8570p {vdd} 8685p {vdd} 8695p 0 8810p 0
+ 8820p {vdd} 8935p {vdd} 8945p 0 9060p 0 9070p {vdd})

.control
run
let vhalf = v(vdd)[0]/2
let period = 125e-12
let tclk1 = 0
meas tran tclk1 when v(dclk)=$&vhalf rise=1 > /dev/null

* sent pattern, bits a, b, c of each symbol in turn
compose pattern values 1 1 1 0 1 1 0 1 0 0 0 0 1 0 1 1 0 0 1 1 1 1 0 0 0 0 1 0 1 0 1 0 1 0 0 1 0 1 1 0 1 1 1 0 1 0 1 1 1 1 1 1 0 0 0 1 0 0 0 0 1 1 0 1 1 0 1 0 0 0 1 1 1 1 0 0 1 0 1 1 0 0 0 0 0 1 0 1 1 1 1 0 1 1 0 0 1 0 0 1 1 0 0 1 0 1 0 1 0 1 0 0 0 1 0 0 0 0 1 0 1 0 0 1 1 1 1 1 1 0 1 1 0 0 1 0 1 0 1 1 0 0 1 1 0 0 0 1 0 0 0 1 0 0 1 1 1 0 0 1 0 1 0 1 1 1 0 0 1 1 0 0 0 1 1 1 1 0 0 1 1 1 0 1 1 1 0 1 0 1 1 1 1 1 0 1 1 0 1 1 1 0 0 1 1 0 1 1 0 1 0 0 1 0 0 0

* words at sym_clk falling edges
* The load edge m of each word comes from the time of its sym_clk fall, two clk
* periods after the load. The word then holds symbols m-4 to m-1.
let errors = 0
let checked = 0
let tsym_max = 0
let tfall = 0
let tload = 0
let tsym = 0
let sample = 0
let j = 2
while j le 17
  meas tran tfall when v(sym_clk)=$&vhalf fall=$&j > /dev/null
  let m = floor((tfall - tclk1)/period) - 1
  if m ge 5
    meas tran tload when v(dclk)=$&vhalf rise=$&m > /dev/null
    let n = 0
    while n lt 12
      meas tran sample find v(sym$&n) at=$&tfall > /dev/null
      if (sample gt vhalf) ne pattern[3*(m - 5) + n]
        let errors = errors + 1
      end
      let checked = checked + 1
      if m ge 9
        if pattern[3*(m - 5) + n] ne pattern[3*(m - 9) + n]
          meas tran tsym when v(sym$&n)=$&vhalf cross=1 td=$&tload > /dev/null
          if tsym - tload gt tsym_max
            let tsym_max = tsym - tload
          end
        end
      end
      let n = n + 1
    end
  end
  let j = j + 1
end
echo "sym_errors = $&errors"
echo "sym_bits_checked = $&checked"

* clk to q of the three samplers, and the demux capture margin
* The margin runs from the demux's buffered clk to the delayed q at its first flops.
let tcq_max = 0
let tcq_min = 1
let margin_min = 1
let tclk = 0
let tclk_inner = 0
let tq = 0
let tq_inner = 0
let k = 3
while k le 66
  meas tran tclk when v(dclk)=$&vhalf rise=$&k > /dev/null
  meas tran tclk_inner when v(xdemux.clk_in)=$&vhalf rise=$&k > /dev/null
  let lane = 0
  while lane lt 3
    if pattern[3*(k - 1) + lane] ne pattern[3*(k - 2) + lane]
      if lane eq 0
        meas tran tq when v(q_a)=$&vhalf cross=1 td=$&tclk > /dev/null
        meas tran tq_inner when v(xdemux.qa)=$&vhalf cross=1 td=$&tclk > /dev/null
      end
      if lane eq 1
        meas tran tq when v(q_b)=$&vhalf cross=1 td=$&tclk > /dev/null
        meas tran tq_inner when v(xdemux.qb)=$&vhalf cross=1 td=$&tclk > /dev/null
      end
      if lane eq 2
        meas tran tq when v(q_c)=$&vhalf cross=1 td=$&tclk > /dev/null
        meas tran tq_inner when v(xdemux.qc)=$&vhalf cross=1 td=$&tclk > /dev/null
      end
      if tq - tclk gt tcq_max
        let tcq_max = tq - tclk
      end
      if tq - tclk lt tcq_min
        let tcq_min = tq - tclk
      end
      if tq_inner - tclk_inner lt margin_min
        let margin_min = tq_inner - tclk_inner
      end
    end
    let lane = lane + 1
  end
  let k = k + 1
end
let clk_to_q_ps = tcq_max*1e12
let clk_to_q_min_ps = tcq_min*1e12
let capture_margin_ps = margin_min*1e12
echo "clk_to_q_ps = $&clk_to_q_ps"
echo "clk_to_q_min_ps = $&clk_to_q_min_ps"
echo "capture_margin_ps = $&capture_margin_ps"

* demux delays: clk to sym_clk at the load edge before the fifth sym_clk rise,
* and the latest clk to sym over the checked words
let trise = 0
meas tran trise when v(sym_clk)=$&vhalf rise=5 > /dev/null
let m = floor((trise - tclk1)/period) + 1
meas tran tclk when v(dclk)=$&vhalf rise=$&m > /dev/null
let clk_to_sym_clk_ps = (trise - tclk)*1e12
let clk_to_sym_ps = tsym_max*1e12
echo "clk_to_sym_clk_ps = $&clk_to_sym_clk_ps"
echo "clk_to_sym_ps = $&clk_to_sym_ps"

* supply current over 64 whole clk periods
let tstart = tclk1 + 4*period
let tstop = tstart + 64*period
let isampler = 0
let idemux = 0
meas tran isampler avg i(vsampler) from=$&tstart to=$&tstop > /dev/null
meas tran idemux avg i(vdemux) from=$&tstart to=$&tstop > /dev/null
let sampler_current_ua = -isampler*1e6
let demux_current_ua = -idemux*1e6
let sampler_power_uw = -isampler*v(vdd)[0]*1e6
let demux_power_uw = -idemux*v(vdd)[0]*1e6
echo "sampler_current_ua = $&sampler_current_ua"
echo "demux_current_ua = $&demux_current_ua"
echo "sampler_power_uw = $&sampler_power_uw"
echo "demux_power_uw = $&demux_power_uw"

* setup and hold from the scan sampler
* Its data toggles at every edge, from about 18 ps before clk to 14 ps after in
* 0.5 ps steps. q at clk + 60 ps either took the new bit or kept the old one.
* Setup is the lead of the last edge still taken before the first miss, and hold
* the lag of the first edge kept after the last take, so either may be negative.
let first = 3
let last = 67
let count = last - first + 1
let offset = vector(count)*0
let took_new = vector(count)*0
let tdata = 0
let k = first
while k le last
  meas tran tclk when v(dclk)=$&vhalf rise=$&k > /dev/null
  let crossing = k - 1
  meas tran tdata when v(d_scan)=v(db_scan) cross=$&crossing > /dev/null
  let tstrobe = tclk + 60e-12
  meas tran sample find v(q_scan) at=$&tstrobe > /dev/null
  let offset[k - first] = (tdata - tclk)*1e12
  let took_new[k - first] = (sample gt vhalf) eq (k % 2)
  let k = k + 1
end
let i = 0
while took_new[i] and i lt count - 1
  let i = i + 1
end
let setup_ps = -offset[i - 1]
let i = count - 1
while not took_new[i] and i gt 0
  let i = i - 1
end
let hold_ps = offset[i + 1]
echo "setup_ps = $&setup_ps"
echo "hold_ps = $&hold_ps"

* CPU and wall seconds of this run
* ngspice's rusage gives only wall time, so a child reads the parent's /proc
* entry. exec keeps ngspice as the direct parent of python3. The command
* stays on one line because ngspice strips '; ' comments and case from
* continuation lines, and each '=' is quoted because ngspice drops the
* spaces around a bare one.
shell exec python3 -c "import os; pid = os.getppid(); assert open('/proc/%d/comm' % pid).read().strip() == 'ngspice', 'not run from ngspice'; stat = open('/proc/%d/stat' % pid).read().rsplit(')', 1)[1].split(); tick = os.sysconf('SC_CLK_TCK'); uptime = float(open('/proc/uptime').read().split()[0]); print('cpu_s', '=', round((int(stat[11]) + int(stat[12])) / tick, 2)); print('wall_s', '=', round(uptime - int(stat[19]) / tick, 2))"
.endc
.end
