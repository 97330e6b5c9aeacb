* comp_ac: differential CTLE response at each eq setting, alone and through the level shift

* supply, bench current and static controls
Vsupply vdd 0 {vdd}
Ibench 0 ibias 20u
Rbench ibias 0 1Meg
Ren bias_en vdd 1k
Veq1 eq1_drive 0 0
Veq0 eq0_drive 0 0
Req1 eq1_drive eq1 1k
Req0 eq0_drive eq0 1k

* differential drive through the pad source resistance, 0.20 V common mode
Vwire_p wire_p 0 dc 0.2 ac 0.5
Vwire_n wire_n 0 dc 0.2 ac 0.5 180
Rsource_p wire_p inp 50
Rsource_n wire_n inn 50

Xbias ibias bias_en bias_n bias_gm vdd 0 bias_gen
Xcomp inp inn bias_n bias_gm eq1 eq0 bias_en edge out outb vdd 0 comp_pair

* edge_oneshot input, an XOR gate of about 4 fins
Nxor_n 0 edge 0 0 nmos_lvt l=20n nfin=2
Nxor_p vdd edge vdd vdd pmos_lvt l=20n nfin=2
Cw_edge edge 0 {cwire}

* sampler_sa inputs
Nsample_d 0 out 0 0 nmos_lvt l=20n nfin=8
Nsample_db 0 outb 0 0 nmos_lvt l=20n nfin=8
Cw_out out 0 {cwire}
Cw_outb outb 0 {cwire}
Cw_bias_n bias_n 0 {cwire}
Cw_bias_gm bias_gm 0 {cwire}

.control
* The zero is where the gain first stands 3 dB over its DC value (10 MHz),
* and the pole where it has fallen 3 dB under its peak, both interpolated
* between points. Through the level shift the output is tia1, the first
* transimpedance stage, taken single-ended. The pin capacitance is that of
* inp under differential drive at 2 GHz, Miller included.
let high = @vsupply[dc]
foreach setting 0 1 2 3
  if $setting = 0
    alter veq1 dc = 0
    alter veq0 dc = 0
  end
  if $setting = 1
    alter veq1 dc = 0
    alter veq0 dc = $&high
  end
  if $setting = 2
    alter veq1 dc = $&high
    alter veq0 dc = 0
  end
  if $setting = 3
    alter veq1 dc = $&high
    alter veq0 dc = $&high
  end
  ac dec 50 10meg 300g
  let f = real(frequency)
  let points = length(f)

  * CTLE alone
  let gain = vdb(xcomp.ctle_p, xcomp.ctle_n)
  let dc_db = gain[0]
  let peak_db = vecmax(gain)
  let level = dc_db + 3
  let k = 1
  while gain[k] < level
    let k = k + 1
  end
  let zero_ghz = (f[k-1] + (f[k] - f[k-1]) * (level - gain[k-1]) / (gain[k] - gain[k-1])) / 1e9
  let k = 0
  while gain[k] < peak_db
    let k = k + 1
  end
  let level = peak_db - 3
  while gain[k] > level
    let k = k + 1
  end
  let pole_ghz = (f[k-1] + (f[k] - f[k-1]) * (level - gain[k-1]) / (gain[k] - gain[k-1])) / 1e9
  let peaking = peak_db - dc_db
  echo "dc_gain_db_eq$setting = $&dc_db"
  echo "peak_gain_db_eq$setting = $&peak_db"
  echo "peaking_db_eq$setting = $&peaking"
  echo "zero_ghz_eq$setting = $&zero_ghz"
  echo "pole_ghz_eq$setting = $&pole_ghz"

  * through the level shift
  let gain = vdb(xcomp.tia1)
  let dc_db = gain[0]
  let peak_db = vecmax(gain)
  let k = 0
  while gain[k] < peak_db
    let k = k + 1
  end
  let level = peak_db - 3
  while gain[k] > level
    let k = k + 1
  end
  let pole_ghz = (f[k-1] + (f[k] - f[k-1]) * (level - gain[k-1]) / (gain[k] - gain[k-1])) / 1e9
  let peaking = peak_db - dc_db
  echo "through_dc_gain_db_eq$setting = $&dc_db"
  echo "through_peak_gain_db_eq$setting = $&peak_db"
  echo "through_peaking_db_eq$setting = $&peaking"
  echo "through_pole_ghz_eq$setting = $&pole_ghz"

  * pin capacitance at 2 GHz (50 points a decade from 10 MHz)
  let pin_cap = imag(-i(vwire_p) / v(inp)) / (2 * pi * f)
  let k = 115
  let pin_cap_ff = pin_cap[k] * 1e15
  echo "input_cap_ff_eq$setting = $&pin_cap_ff"
end

* CPU and wall seconds of this run
* ngspice's rusage gives only wall time, so a child reads the parent's /proc
* entry. exec keeps ngspice as the direct parent of python3. The command
* stays on one line because ngspice strips '; ' comments and case from
* continuation lines, and each '=' is quoted because ngspice drops the
* spaces around a bare one.
shell exec python3 -c "import os; pid = os.getppid(); assert open('/proc/%d/comm' % pid).read().strip() == 'ngspice', 'not run from ngspice'; stat = open('/proc/%d/stat' % pid).read().rsplit(')', 1)[1].split(); tick = os.sysconf('SC_CLK_TCK'); uptime = float(open('/proc/uptime').read().split()[0]); print('cpu_s', '=', round((int(stat[11]) + int(stat[12])) / tick, 2)); print('wall_s', '=', round(uptime - int(stat[19]) / tick, 2))"
.endc

.end
