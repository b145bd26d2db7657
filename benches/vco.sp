Purtick oscillator: every band at DAC codes 0 and 1023 with the real control-node sources, and supply pushing

.options num_threads=1 klu
.param supply={vdd}

Vdd vdd 0 {supply}
Vss vss 0 0

* ring supply through its own ammeter
Vring_supply vdd ring_vdd 0

* logic-side levels
* The logic presents every bit inverted, so each source is high for a bit at 0.
Ven_n en_n 0 0
Vband3_n band3_n 0 0
Vband2_n band2_n 0 0
Vband1_n band1_n 0 0
Vband0_n band0_n 0 0
Vcode_n9 code_n9 0 0
Vcode_n8 code_n8 0 0
Vcode_n7 code_n7 0 0
Vcode_n6 code_n6 0 0
Vcode_n5 code_n5 0 0
Vcode_n4 code_n4 0 0
Vcode_n3 code_n3 0 0
Vcode_n2 code_n2 0 0
Vcode_n1 code_n1 0 0
Vcode_n0 code_n0 0 0

* inverting driver as at the top level
.subckt driver vdd vss in_n out
XP out in_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XN out in_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
Cw_out out vss 2f
.ends driver

Xd_en vdd vss en_n en driver
Xd_band3 vdd vss band3_n band3 driver
Xd_band2 vdd vss band2_n band2 driver
Xd_band1 vdd vss band1_n band1 driver
Xd_band0 vdd vss band0_n band0 driver
Xd_code9 vdd vss code_n9 code9 driver
Xd_code8 vdd vss code_n8 code8 driver
Xd_code7 vdd vss code_n7 code7 driver
Xd_code6 vdd vss code_n6 code6 driver
Xd_code5 vdd vss code_n5 code5 driver
Xd_code4 vdd vss code_n4 code4 driver
Xd_code3 vdd vss code_n3 code3 driver
Xd_code2 vdd vss code_n2 code2 driver
Xd_code1 vdd vss code_n1 code1 driver
Xd_code0 vdd vss code_n0 code0 driver

* vp rests at vref through R_p, and is held at a fixed level only for the supply steps
Vvp_hold vp_hold 0 0.9
Vvp_close vp_close 0 0
Svp vp vp_hold vp_close 0 hold_switch
.model hold_switch sw(vt=0.5 vh=0 ron=10 roff=1e15)

* control node: floor, idle V-to-I and DAC into the ring
Xbias vdd vss en ib_cp ib_dac ictl vref bias
Xdac vdd vss code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 ib_dac ictl dac
Xvtoi vdd vss vp vref ictl vtoi
Xring ring_vdd vss ictl band3 band2 band1 band0 en vco ring

* pump reference stand-in, the diode-connected PMOS that cp presents to ib_cp
Xcp_ref ib_cp ib_cp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 m=20 as=0.29 ad=0.29 ps=2.58 pd=2.58

* vco load
* One inverter with the summed clock gates of its receivers, all at L = 0.15: divider first cell
* and three retiming flip-flops (7.56 um of NMOS, 7.14 um of PMOS), tap first stage (1.68, 1.26) and
* outbuf input (0.84, 0.84).
Xload_p vco_load vco vdd vdd sky130_fd_pr__pfet_01v8 w=9.24 l=0.15 as=2.68 ad=2.68 ps=19.06 pd=19.06
Xload_n vco_load vco vss vss sky130_fd_pr__nfet_01v8 w=10.08 l=0.15 as=2.92 ad=2.92 ps=20.74 pd=20.74

* top-level wire loads
Cw_vco vco vss 12f
Cw_ictl ictl vss 6f
Cw_vp vp vss 3f
Cw_vref vref vss 4f
Cw_ib_cp ib_cp vss 4f
Cw_ib_dac ib_dac vss 4f
Cw_en en vss 8f
Cw_vco_load vco_load vss 1f

* ring start
* The ring nodes are held only while the operating point is found, which settles bias, DAC and
* V-to-I in one step (from zero, the bias filter takes hundreds of nanoseconds). n1 is held
* against its input, so the ring starts at once when released.
.ic v(xring.n1)=0 v(xring.n2)={supply} v(xring.n3)=0

* The foot is held as well, at the level measured in the band above, and let go 1 ps into the
* run. Released from 0 V instead, vgnd jumps by half a volt and kicks ictl through the sink's
* triode gate-drain capacitance. The 4 um input devices then take some 100 ns to pull ictl
* back, and a count from 20 ns read about 8 % fast in band 15.
Vfoot_hold foot_hold 0 0.5
Vfoot_release foot_release 0 pwl(0 1 1p 0)
Sfoot xring.vgnd foot_hold foot_release 0 foot_switch
.model foot_switch sw(vt=0.5 vh=0 ron=10 roff=1e15)

.control
set num_threads=1
save vco vdd ictl vref xring.vgnd vring_supply#branch

* Bookkeeping stays in the const plot and each run's figures come back as strings, because
* every tran opens its own plot and a let there would not outlive it.
let flo = vector(16)
let fhi = vector(16)
let foot_lo = vector(16)
let foot_hi = vector(16)
let failed = 0
let vsup = @vdd[dc]
let settle = 5n
echo "band code f_ghz p_ring_mw v_ictl v_foot" > vco_table.txt

* Step and length come from the last frequency measured at the same code, in the band above,
* which no run of this band exceeds. The step gives 50 points a cycle, and the length the counted
* cycles after the settling time with 35 % to spare, against adjacent bands at most 14 % apart.
* The first guesses lie above every corner's band 15.
let count = 6
let f_high_ref = 2.4e9
let f_low_ref = 2.0e9

* The foot sits some 60 mV higher at code 0 than at code 1023 and moves little from band to
* band, so each run starts from the level of the band above at its own code. A first pass
* through band 15 only finds the two levels.
set foot_high = "0.5"
set foot_low = "0.5"
let pilot = 1

foreach bandtext 15 15 14 13 12 11 10 09 08 07 06 05 04 03 02 01 00
  foreach codetext 1023 0000
    setplot const
    let band = $bandtext
    let code = $codetext
    alter vband3_n dc = vsup*(1 - floor(band/8)%2)
    alter vband2_n dc = vsup*(1 - floor(band/4)%2)
    alter vband1_n dc = vsup*(1 - floor(band/2)%2)
    alter vband0_n dc = vsup*(1 - band%2)
    foreach bit 9 8 7 6 5 4 3 2 1 0
      alter vcode_n$bit dc = vsup*(1 - code/1023)
    end
    if code = 0
      alter vfoot_hold dc = $foot_low
      let f_ref = f_low_ref
    else
      alter vfoot_hold dc = $foot_high
      let f_ref = f_high_ref
    end
    let t_step = 1/(50*f_ref)
    let t_stop = settle + 1.35*(count + 1)/f_ref
    if pilot = 1
      let t_stop = t_stop + (count + 1)/f_ref
    end
    tran $&t_step $&t_stop
    set run_plot = $curplot
    let vhalf = vsup/2

    let t_first = -1
    let t_last = -1
    meas tran t_first when v(vco)=$&vhalf rise=1 td=$&settle > /dev/null
    let rise_last = count + 1
    meas tran t_last when v(vco)=$&vhalf rise=$&rise_last td=$&settle > /dev/null
    if (t_first > 0) & (t_last > t_first)
      meas tran i_ring avg vring_supply#branch from=$&t_first to=$&t_last > /dev/null
      meas tran v_ictl avg v(ictl) from=$&t_first to=$&t_last > /dev/null
      meas tran v_foot avg v(xring.vgnd) from=$&t_first to=$&t_last > /dev/null
      if code = 0
        set foot_low = "$&v_foot"
      else
        set foot_high = "$&v_foot"
      end
      let f_ghz = count/(t_last - t_first)/1e9
      let p_mw = i_ring*vsup*1e3
      set f_text = "$&f_ghz"
      if pilot = 0
        echo f_b{$bandtext}_d{$codetext}_ghz = $f_text
        echo "$bandtext $codetext $f_text $&p_mw $&v_ictl $&v_foot" >> vco_table.txt
      end
    else
      set f_text = "-1"
      echo "no $&count cycles at band $bandtext code $codetext"
    end

    setplot const
    destroy $run_plot
    if $f_text < 0
      let failed = failed + 1
    else
      if code = 0
        let f_low_ref = $f_text*1e9
      else
        let f_high_ref = $f_text*1e9
      end
    end
    if pilot = 0
      if code = 0
        let flo[band] = $f_text
        let foot_lo[band] = $foot_low
      else
        let fhi[band] = $f_text
        let foot_hi[band] = $foot_high
      end
    end
  end
  let pilot = 0
end

setplot const
if failed > 0
  echo "vco: $&failed runs without a frequency, no figures"
else
  let overlap_min = 1e9
  let index = 0
  while index < 15
    let width_low = fhi[index] - flo[index]
    let width_high = fhi[index + 1] - flo[index + 1]
    let width = width_low
    if width_high < width_low
      let width = width_high
    end
    let overlap = (fhi[index] - flo[index + 1])/width*100
    if overlap < overlap_min
      let overlap_min = overlap
    end
    let index = index + 1
  end
  let f_low = flo[0]
  let f_high = fhi[15]
  echo "f_low_ghz = $&f_low"
  echo "f_high_ghz = $&f_high"
  echo "band_overlap_min_pct = $&overlap_min"
end

* supply pushing at the lock point of N = 18
* The band is the one whose range holds 0.9 GHz nearest its middle, and the code lies on the
* straight line between the band's ends. vp is held at the vref of the corner's supply, which
* the first run measures.
* The foot is held as in the sweep and moved with the supply, which it follows at about 0.94 V/V
* (tt). Held at its nominal level instead, the step up read 0.13 % fast 10 ns after release,
* where the whole 0.1 V moves the frequency by 0.45 %. From 20 ns over 40 cycles the figure lies
* within 0.1 %/V of one from 40 ns over 60 cycles.
setplot const
let f_lock = 18*50e6/1e9
let push_band = -1
let push_distance = 1e9
let index = 0
while index < 16
  if (flo[index] <= f_lock) & (fhi[index] >= f_lock)
    let distance = abs(f_lock - (flo[index] + fhi[index])/2)
    if distance < push_distance
      let push_distance = distance
      let push_band = index
    end
  end
  let index = index + 1
end

if (failed > 0) | (push_band < 0)
  echo "vco: no band reaches the lock point of N = 18, no supply pushing"
else
  let push_code = floor(1023*(f_lock - flo[push_band])/(fhi[push_band] - flo[push_band]) + 0.5)
  let push_foot = foot_lo[push_band] + (foot_hi[push_band] - foot_lo[push_band])*push_code/1023
  let push_step = 0.05
  let push_count = 40
  let push_settle = 20n
  let push_t_step = 1/(50*f_lock*1.1e9)
  let push_t_stop = push_settle + 1.25*(push_count + 1)/(f_lock*1e9)
  let f_push = vector(3)
  let foot_push = vector(3)
  let push_failed = 0
  let slot = 0
  set foot_text = "-1"
  set vref_text = "-1"
  foreach shift 0 1 -1
    setplot const
    let v_run = vsup + $shift*push_step
    alter vdd dc = v_run
    alter ven_n dc = 0
    alter vband3_n dc = v_run*(1 - floor(push_band/8)%2)
    alter vband2_n dc = v_run*(1 - floor(push_band/4)%2)
    alter vband1_n dc = v_run*(1 - floor(push_band/2)%2)
    alter vband0_n dc = v_run*(1 - push_band%2)
    let weight = 512
    foreach bit 9 8 7 6 5 4 3 2 1 0
      alter vcode_n$bit dc = v_run*(1 - floor(push_code/weight)%2)
      let weight = weight/2
    end
    alter vfoot_hold dc = push_foot + 0.94*$shift*push_step
    if $shift = 0
      alter vvp_close dc = 0
    else
      alter vvp_close dc = 1
    end
    tran $&push_t_step $&push_t_stop
    set run_plot = $curplot
    let vhalf = v_run/2
    let t_first = -1
    let t_last = -1
    meas tran t_first when v(vco)=$&vhalf rise=1 td=$&push_settle > /dev/null
    let rise_last = push_count + 1
    meas tran t_last when v(vco)=$&vhalf rise=$&rise_last td=$&push_settle > /dev/null
    if (t_first > 0) & (t_last > t_first)
      meas tran v_foot avg v(xring.vgnd) from=$&t_first to=$&t_last > /dev/null
      meas tran v_vref avg v(vref) from=$&t_first to=$&t_last > /dev/null
      let f_ghz = push_count/(t_last - t_first)/1e9
      set f_text = "$&f_ghz"
      set foot_text = "$&v_foot"
      set vref_text = "$&v_vref"
    else
      set f_text = "-1"
      echo "no $&push_count cycles at vdd $&v_run V"
    end
    setplot const
    destroy $run_plot
    let f_push[slot] = $f_text
    let foot_push[slot] = $foot_text
    if $f_text < 0
      let push_failed = push_failed + 1
    end
    if $shift = 0
      alter vvp_hold dc = $vref_text
    end
    echo "supply step $shift: vdd $&v_run V, band $&push_band, code $&push_code, $f_text GHz"
    echo "  foot $foot_text V, vref $vref_text V"
    let slot = slot + 1
  end
  alter vdd dc = vsup

  if push_failed > 0
    echo "vco: $&push_failed supply runs without a frequency, no supply pushing"
  else
    let pushing = abs(f_push[1] - f_push[2])/(2*push_step*f_push[0])*100
    echo "supply_pushing_pct_per_v = $&pushing"
  end
end

* processor time of the run
* ngspice's rusage reports wall time, so the CPU time is read from /proc. The line has no
* '=', so it is not taken for a figure.
echo cpu `python3 -c "import os; t = open('/proc/$$/stat').read().split(); print('%.1f' % ((int(t[13]) + int(t[14])) / os.sysconf('SC_CLK_TCK')))"` s
.endc

.end
