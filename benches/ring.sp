Purtick ring alone: every band at the two ends of the loop's control current

.include ring_circuit.inc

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

* processor time of the run
* ngspice's rusage reports wall time, so the CPU time is read from /proc. The line has no
* '=', so it is not taken for a figure.
echo cpu `python3 -c "import os; t = open('/proc/$$/stat').read().split(); print('%.1f' % ((int(t[13]) + int(t[14])) / os.sysconf('SC_CLK_TCK')))"` s
.endc

.end
