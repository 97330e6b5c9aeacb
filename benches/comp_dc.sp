* comp_dc: comparator operating points over wire levels and crossing common modes

* supply, bench current and static controls
Vsupply vdd 0 {vdd}
Ibench 0 ibias 20u
Rbench ibias 0 1Meg
Ren bias_en vdd 1k
Req1 eq1 0 1k
Req0 eq0 vdd 1k

* wire drive through the pad source resistance
Vwire_p wire_p 0 0.2
Vwire_n wire_n 0 0.2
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
* Cases: the six legal wire pairs, named by level in tenths of a volt
* (s31 is inp at 0.3 V and inn at 0.1 V), then +-30 mV about crossing
* common modes of 0.15, 0.20 and 0.25 V.
compose level_p values 0.3 0.1 0.2 0.1 0.3 0.2 0.165 0.135 0.215 0.185 0.265 0.235
compose level_n values 0.1 0.3 0.1 0.2 0.2 0.3 0.135 0.165 0.185 0.215 0.235 0.265
let wrong = 0
let index = 0
foreach case s31 s13 w21 w12 w32 w23 cm15p cm15n cm20p cm20n cm25p cm25n
  let vp = level_p[index]
  let vn = level_n[index]
  alter vwire_p dc = $&vp
  alter vwire_n dc = $&vn
  op
  let ctle_p = v(xcomp.ctle_p)
  let ctle_n = v(xcomp.ctle_n)
  let shift = v(xcomp.shift_out)
  let tia = v(xcomp.tia1)
  let edge_level = v(edge)
  echo "ctle_p_$case = $&ctle_p"
  echo "ctle_n_$case = $&ctle_n"
  echo "shift_$case = $&shift"
  echo "tia1_$case = $&tia"
  echo "edge_$case = $&edge_level"
  if vp > vn
    if edge_level < 0.9 * v(vdd)
      let wrong = wrong + 1
    end
  else
    if edge_level > 0.1 * v(vdd)
      let wrong = wrong + 1
    end
  end
  let index = index + 1
end
echo "dc_wrong = $&wrong"

* Saturation margins with both wires at 0.20 V, where every amplifying stage
* sits at its balance point. The margin is |Vds| less the vdssat that the
* BSIM-CMG model reports for each instance.
alter vwire_p dc = 0.2
alter vwire_n dc = 0.2
op
let supply = -i(vsupply) * 1e6
echo "supply_ua = $&supply"
let m = v(vdd) - v(xcomp.src_p) - @n.xcomp.ntailp[vdssat]
echo "vdsat_margin_ntailp = $&m"
let m = v(vdd) - v(xcomp.src_n) - @n.xcomp.ntailn[vdssat]
echo "vdsat_margin_ntailn = $&m"
let m = v(xcomp.src_p) - v(xcomp.ctle_n) - @n.xcomp.ninp[vdssat]
echo "vdsat_margin_ninp = $&m"
let m = v(xcomp.src_n) - v(xcomp.ctle_p) - @n.xcomp.ninn[vdssat]
echo "vdsat_margin_ninn = $&m"
let m = v(vdd) - v(xcomp.shift_src) - @n.xcomp.nshift_tail[vdssat]
echo "vdsat_margin_nshift_tail = $&m"
let m = v(xcomp.shift_src) - v(xcomp.shift_out) - @n.xcomp.nshift_out[vdssat]
echo "vdsat_margin_nshift_out = $&m"
let m = v(xcomp.shift_src) - v(xcomp.shift_diode) - @n.xcomp.nshift_ref[vdssat]
echo "vdsat_margin_nshift_ref = $&m"
let m = v(xcomp.shift_diode) - @n.xcomp.nmirror_ref[vdssat]
echo "vdsat_margin_nmirror_ref = $&m"
let m = v(xcomp.shift_out) - @n.xcomp.nmirror_out[vdssat]
echo "vdsat_margin_nmirror_out = $&m"
let m = v(vdd) - v(xcomp.shift_diode) - @n.xcomp.nmirror_refp[vdssat]
echo "vdsat_margin_nmirror_refp = $&m"
let m = v(vdd) - v(xcomp.shift_out) - @n.xcomp.nmirror_outp[vdssat]
echo "vdsat_margin_nmirror_outp = $&m"
let m = v(vdd) - v(xcomp.sink_bias) - @n.xcomp.nsink_src[vdssat]
echo "vdsat_margin_nsink_src = $&m"
let m = v(xcomp.sink_bias) - @n.xcomp.nsink_ref[vdssat]
echo "vdsat_margin_nsink_ref = $&m"
let m = v(xcomp.shift_diode) - @n.xcomp.nsink_diode[vdssat]
echo "vdsat_margin_nsink_diode = $&m"
let m = v(xcomp.shift_out) - @n.xcomp.nsink_out[vdssat]
echo "vdsat_margin_nsink_out = $&m"
let m = v(vdd) - v(xcomp.tia1) - @n.xcomp.ntia1p[vdssat]
echo "vdsat_margin_ntia1p = $&m"
let m = v(xcomp.tia1) - @n.xcomp.ntia1n[vdssat]
echo "vdsat_margin_ntia1n = $&m"
let m = v(vdd) - v(xcomp.gain) - @n.xcomp.ngainp[vdssat]
echo "vdsat_margin_ngainp = $&m"
let m = v(xcomp.gain) - @n.xcomp.ngainn[vdssat]
echo "vdsat_margin_ngainn = $&m"
let m = v(vdd) - v(xcomp.tia2) - @n.xcomp.ntia2p[vdssat]
echo "vdsat_margin_ntia2p = $&m"
let m = v(xcomp.tia2) - @n.xcomp.ntia2n[vdssat]
echo "vdsat_margin_ntia2n = $&m"
let m = v(bias_n) - @n.xbias.ndiode[vdssat]
echo "vdsat_margin_ndiode = $&m"
let m = v(vdd) - v(bias_gm) - @n.xbias.nref1[vdssat]
echo "vdsat_margin_nref1 = $&m"
let m = v(xbias.degen) - v(xbias.loop) - @n.xbias.nref4[vdssat]
echo "vdsat_margin_nref4 = $&m"
let m = v(bias_gm) - @n.xbias.nsink1[vdssat]
echo "vdsat_margin_nsink1 = $&m"
let m = v(xbias.loop) - @n.xbias.nsink4[vdssat]
echo "vdsat_margin_nsink4 = $&m"

* CPU and wall seconds of this run
* ngspice's rusage gives only wall time, so a child reads the parent's /proc
* entry. exec keeps ngspice as the direct parent of python3. The command
* stays on one line because ngspice strips '; ' comments and case from
* continuation lines, and each '=' is quoted because ngspice drops the
* spaces around a bare one.
shell exec python3 -c "import os; pid = os.getppid(); assert open('/proc/%d/comm' % pid).read().strip() == 'ngspice', 'not run from ngspice'; stat = open('/proc/%d/stat' % pid).read().rsplit(')', 1)[1].split(); tick = os.sysconf('SC_CLK_TCK'); uptime = float(open('/proc/uptime').read().split()[0]); print('cpu_s', '=', round((int(stat[11]) + int(stat[12])) / tick, 2)); print('wall_s', '=', round(uptime - int(stat[19]) / tick, 2))"
.endc

.end
