Purtick ring alone: drift of band 15 over 3 us at the floor current

.include ring_circuit.inc

.control
set num_threads=1
save vco xring.vgnd
let vsup = @vdd[dc]
let vhalf = vsup/2

* band 15, floor current
* Only a switched-off unit's plate can drift, and band 15 has every unit off and the least fixed
* load, so it is the band to watch.
alter vband3_n dc = 0
alter vband2_n dc = 0
alter vband1_n dc = 0
alter vband0_n dc = 0
alter ipush dc = 0

* short pilot for the frequency and the foot's level
* The foot is held at this level while the operating point is found, as in the ring bench.
let t_first = -1
let t_last = -1
tran 10p 30n
meas tran t_first when v(vco)=$&vhalf rise=1 td=5n > /dev/null
meas tran t_last when v(vco)=$&vhalf rise=21 td=5n > /dev/null
set drift_failed = 1
if (t_first > 0) & (t_last > t_first)
  meas tran v_foot avg v(xring.vgnd) from=$&t_first to=$&t_last > /dev/null
  let t_step = (t_last - t_first)/200
  let window = floor(0.45e-6*20/(t_last - t_first))
  let rise_last = window + 1
  set foot = "$&v_foot"
  set step_text = "$&t_step"
  set window_text = "$&window"
  set rise_text = "$&rise_last"
  set pilot_plot = $curplot
  setplot const
  destroy $pilot_plot

* 3 us run
* Compares 0.45 us of cycles from 0.5 us and from 2.5 us. Both windows share the step, so a
* coarse one serves and keeps the run near 40,000 points. At 10 points a cycle and trtol 30 the
* unkept plates of the earlier ring read 0.175 % against 0.177 % at 28 ps steps without the vco load.
  alter vfoot_hold dc = $foot
  option trtol=30
  tran $step_text 3u
  let window = $window_text
  let t_early_first = -1
  let t_early_last = -1
  let t_late_first = -1
  let t_late_last = -1
  meas tran t_early_first when v(vco)=$&vhalf rise=1 td=0.5u > /dev/null
  meas tran t_early_last when v(vco)=$&vhalf rise=$rise_text td=0.5u > /dev/null
  meas tran t_late_first when v(vco)=$&vhalf rise=1 td=2.5u > /dev/null
  meas tran t_late_last when v(vco)=$&vhalf rise=$rise_text td=2.5u > /dev/null
  if (t_early_first > 0) & (t_early_last > t_early_first) & (t_late_first > 0) & (t_late_last > t_late_first)
    let f_early = window/(t_early_last - t_early_first)
    let f_late = window/(t_late_last - t_late_first)
    let drift = abs(f_late/f_early - 1)*100
    echo "plate_drift_pct = $&drift"
    set drift_failed = 0
  end
end
if $drift_failed = 1
  echo "ring_drift: no drift figure from band 15 over 3 us"
end

* processor time of the run
* ngspice's rusage reports wall time, so the CPU time is read from /proc. The line has no
* '=', so it is not taken for a figure.
echo cpu `python3 -c "import os; t = open('/proc/$$/stat').read().split(); print('%.1f' % ((int(t[13]) + int(t[14])) / os.sysconf('SC_CLK_TCK')))"` s
.endc

.end
