Purtick ring alone: every band at the two ends of the loop's control current, and the plates' drift

.options num_threads=1
.param supply={vdd}

* ends of the loop's control current
* Measured with benches/char/ring_range.sp into the ring's input diode (uA), before the control
* node was scaled up by 12 for the diode of 48 fingers:
*   corner    floor   floor+vtoi idle   +dac full scale
*   tt        49.27   71.96             92.21
*   ss_hot    49.99   68.00             88.62
*   ff_cold   50.95   79.41            100.35
* The deck can't tell the corners apart, so it takes the narrowest range that every corner
* covers, the highest floor and the lowest top, both times 12. A wider range only raises the overlap.
.param i_floor=612u
.param i_top=1063u

Vdd vdd 0 {supply}
Vss vss 0 0

* logic-side levels
* The logic presents every bit inverted, so each source is high for a bit at 0.
Ven_n en_n 0 0
Vband3_n band3_n 0 0
Vband2_n band2_n 0 0
Vband1_n band1_n 0 0
Vband0_n band0_n 0 0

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

* control current, the floor and the push above it that the loop can add
Ifloor vdd ictl {i_floor}
Ipush vdd ictl {i_top - i_floor}

Xring vdd vss ictl band3 band2 band1 band0 en vco ring

* vco load
* One inverter with the summed clock gates of its receivers, all at L = 0.15: divider first cell
* and three retiming flip-flops (7.56 um of NMOS, 7.14 um of PMOS), tap first stage (1.68, 1.26) and
* outbuf input (0.84, 0.84).
Xload_p vco_load vco vdd vdd sky130_fd_pr__pfet_01v8 w=9.24 l=0.15 as=2.68 ad=2.68 ps=19.06 pd=19.06
Xload_n vco_load vco vss vss sky130_fd_pr__nfet_01v8 w=10.08 l=0.15 as=2.92 ad=2.92 ps=20.74 pd=20.74

* top-level wire loads
Cw_vco vco vss 12f
Cw_ictl ictl vss 6f
Cw_en en vss 8f
Cw_vco_load vco_load vss 1f

* ring start
* The ring nodes are held only while the operating point is found, so every run starts at once.
.ic v(xring.n1)=0 v(xring.n2)={supply} v(xring.n3)=0

* The foot is held too, at the level measured in the band above at the same current, and let go
* 1 ps into the run. Released from 0 V, vgnd jumps by half a volt and kicks ictl through the
* sink, and the count then read fast while ictl recovered.
Vfoot_hold foot_hold 0 0.5
Vfoot_release foot_release 0 pwl(0 1 1p 0)
Sfoot xring.vgnd foot_hold foot_release 0 foot_switch
.model foot_switch sw(vt=0.5 vh=0 ron=10 roff=1e15)

.control
set num_threads=1
save vco xring.vgnd

* Every tran opens its own plot, so the bookkeeping stays in the const plot and each run's
* frequency comes back as a string.
let flo = vector(16)
let fhi = vector(16)
let failed = 0
let vsup = @vdd[dc]
let push = @ipush[dc]

* Step and length come from the last frequency measured at the same current, in the band above,
* which no run of this band exceeds. The step gives 50 points a cycle, and the length the counted
* cycles after the settling time with 35 % to spare, against adjacent bands at most 15 % apart.
* The first guesses lie above every corner's band 15.
let settle = 5n
let count = 6
let f_high_ref = 2.0e9
let f_low_ref = 1.3e9

* The foot sits higher at the top current than at the floor and moves little from band to band,
* so each run starts from the level of the band above at its own current. A first pass through
* band 15 only finds the two levels.
set foot_high = "0.5"
set foot_low = "0.5"
let pilot = 1

foreach bandtext 15 15 14 13 12 11 10 09 08 07 06 05 04 03 02 01 00
  foreach high 1 0
    setplot const
    let band = $bandtext
    alter vband3_n dc = vsup*(1 - floor(band/8)%2)
    alter vband2_n dc = vsup*(1 - floor(band/4)%2)
    alter vband1_n dc = vsup*(1 - floor(band/2)%2)
    alter vband0_n dc = vsup*(1 - band%2)
    if $high
      set end_name = hi
      alter ipush dc = push
      alter vfoot_hold dc = $foot_high
      let f_ref = f_high_ref
    else
      set end_name = lo
      alter ipush dc = 0
      alter vfoot_hold dc = $foot_low
      let f_ref = f_low_ref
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
      meas tran v_foot avg v(xring.vgnd) from=$&t_first to=$&t_last > /dev/null
      if $high
        set foot_high = "$&v_foot"
      else
        set foot_low = "$&v_foot"
        if band = 15
          set foot_drift = "$&v_foot"
        end
      end
      let f_ghz = count/(t_last - t_first)/1e9
      set f_text = "$&f_ghz"
      if pilot = 0
        echo f_b{$bandtext}_{$end_name}_ghz = $f_text
      end
    else
      set f_text = "-1"
      echo "no $&count cycles at band $bandtext, $end_name current"
    end

    setplot const
    destroy $run_plot
    if $f_text < 0
      let failed = failed + 1
    else
      if $high
        let f_high_ref = $f_text*1e9
      else
        let f_low_ref = $f_text*1e9
      end
    end
    if pilot = 0
      if $high
        let fhi[band] = $f_text
      else
        let flo[band] = $f_text
      end
    end
  end
  let pilot = 0
end

setplot const
if failed > 0
  echo "ring: $&failed runs without a frequency, no figures"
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

* plate drift over 3 us
* Only a switched-off unit's plate can drift, and band 15 has every unit off and the least fixed
* load, so it is the band to watch. The run starts at the floor current from the same held
* operating point as the counts above, and compares 0.45 us of cycles from 0.5 us and from 2.5 us.
* Both windows share the step, so a coarse one serves and keeps the 3 us near 40,000 points. At 10
* points a cycle and trtol 30 the unkept plates of the earlier ring read 0.175 % against 0.177 %
* at 28 ps steps without the vco load.
setplot const
let drift_failed = 1
if failed = 0
  alter vband3_n dc = 0
  alter vband2_n dc = 0
  alter vband1_n dc = 0
  alter vband0_n dc = 0
  alter ipush dc = 0
  alter vfoot_hold dc = $foot_drift
  let f_ref = flo[15]*1e9
  let t_step = 1/(10*f_ref)
  option trtol=30
  let window = floor(0.45e-6*f_ref)
  let rise_last = window + 1
  tran $&t_step 3u
  set run_plot = $curplot
  let vhalf = vsup/2
  let t_early_first = -1
  let t_early_last = -1
  let t_late_first = -1
  let t_late_last = -1
  meas tran t_early_first when v(vco)=$&vhalf rise=1 td=0.5u > /dev/null
  meas tran t_early_last when v(vco)=$&vhalf rise=$&rise_last td=0.5u > /dev/null
  meas tran t_late_first when v(vco)=$&vhalf rise=1 td=2.5u > /dev/null
  meas tran t_late_last when v(vco)=$&vhalf rise=$&rise_last td=2.5u > /dev/null
  if (t_early_first > 0) & (t_early_last > t_early_first) & (t_late_first > 0) & (t_late_last > t_late_first)
    let f_early = window/(t_early_last - t_early_first)
    let f_late = window/(t_late_last - t_late_first)
    let drift = abs(f_late/f_early - 1)*100
    echo "plate_drift_pct = $&drift"
    let drift_failed = 0
  end
  setplot const
  destroy $run_plot
end
if drift_failed
  echo "ring: no drift figure from band 15 over 3 us"
end

* processor time of the run
* ngspice's rusage reports wall time, so the CPU time is read from /proc. The line has no
* '=', so it is not taken for a figure.
echo cpu `python3 -c "import os; t = open('/proc/$$/stat').read().split(); print('%.1f' % ((int(t[13]) + int(t[14])) / os.sysconf('SC_CLK_TCK')))"` s
.endc

.end
