term_star leg resistance, leakage and pad capacitance
.param vdd=0.7 rscale=1 cscale=1 cwire=0.15f

Vdd vdd 0 {vdd}
Vss vss 0 0

* term_en from vdd, or from vss once altered, through 1 kOhm
Ven en_src 0 {vdd}
Ren en_src term_en 1k

* pads forced to the wire levels
Va pad_a 0 dc 0.1 ac 0
Vb pad_b 0 dc 0.2 ac 0
Vc pad_c 0 dc 0.3 ac 0

xterm pad_a pad_b pad_c term_en vdd vss term_star

.control

* leg resistance pad to star with term_en high
* Each pad is stepped 10 mV about 0.1, 0.2 and 0.3 V with the other two at 0.2 V,
* so the star moves by a third of the step and is measured, not assumed.
set leg_min = 1e9
set leg_max = 0
foreach pad a b c
  foreach level 0.1 0.2 0.3
    alter va dc=0.2
    alter vb dc=0.2
    alter vc dc=0.2
    let vstep = $level - 0.005
    alter v$pad dc=$&vstep
    op
    let drop_low = v(pad_$pad) - v(xterm.star)
    let current_low = -i(v$pad)
    set drop_low = "$&drop_low"
    set current_low = "$&current_low"
    let vstep = $level + 0.005
    alter v$pad dc=$&vstep
    op
    let leg = (v(pad_$pad) - v(xterm.star) - $drop_low)/(-i(v$pad) - $current_low)
    if leg lt $leg_min
      set leg_min = "$&leg"
    end
    if leg gt $leg_max
      set leg_max = "$&leg"
    end
  end
end
echo "leg_ohm_min = $leg_min"
echo "leg_ohm_max = $leg_max"

* pad leakage with term_en low, over the three rotations of a wire state
alter ven dc=0
set leak_max = 0
foreach state 1 2 3
  if $state eq 1
    alter va dc=0.1
    alter vb dc=0.2
    alter vc dc=0.3
  end
  if $state eq 2
    alter va dc=0.3
    alter vb dc=0.1
    alter vc dc=0.2
  end
  if $state eq 3
    alter va dc=0.2
    alter vb dc=0.3
    alter vc dc=0.1
  end
  op
  foreach pad a b c
    let leak = abs(i(v$pad))*1e9
    if leak gt $leak_max
      set leak_max = "$&leak"
    end
  end
end
echo "pad_leak_na = $leak_max"

* pad capacitance with term_en low, at 4 GHz
alter va dc=0.1
alter vb dc=0.2
alter vc dc=0.3
alter @va[acmag]=1
ac lin 1 4e9 4e9
let pad_a_cap_ff = -imag(i(va))/(2*pi*frequency)*1e15
echo "pad_a_cap_ff = $&pad_a_cap_ff"
alter @va[acmag]=0
alter @vb[acmag]=1
ac lin 1 4e9 4e9
let pad_b_cap_ff = -imag(i(vb))/(2*pi*frequency)*1e15
echo "pad_b_cap_ff = $&pad_b_cap_ff"
alter @vb[acmag]=0
alter @vc[acmag]=1
ac lin 1 4e9 4e9
let pad_c_cap_ff = -imag(i(vc))/(2*pi*frequency)*1e15
echo "pad_c_cap_ff = $&pad_c_cap_ff"

* CPU and wall seconds of this run
* ngspice's rusage gives only wall time, so a child reads the parent's /proc
* entry. exec keeps ngspice as the direct parent of python3. The command
* stays on one line because ngspice strips '; ' comments and case from
* continuation lines, and each '=' is quoted because ngspice drops the
* spaces around a bare one.
shell exec python3 -c "import os; pid = os.getppid(); assert open('/proc/%d/comm' % pid).read().strip() == 'ngspice', 'not run from ngspice'; stat = open('/proc/%d/stat' % pid).read().rsplit(')', 1)[1].split(); tick = os.sysconf('SC_CLK_TCK'); uptime = float(open('/proc/uptime').read().split()[0]); print('cpu_s', '=', round((int(stat[11]) + int(stat[12])) / tick, 2)); print('wall_s', '=', round(uptime - int(stat[19]) / tick, 2))"
.endc
