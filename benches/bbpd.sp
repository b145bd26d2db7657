Purtick bang-bang detector: decision offset by bisection on the ref-to-div skew

.options num_threads=1 klu
.param supply={vdd}

Vdd vdd 0 {supply}
Vss vss 0 0

* 50 MHz sources through driver inverters
* The sources fall where the inverted div and ref rise, ref skew seconds after div.
.param skew=0
Vdivsrc divsrc 0 pulse({supply} 0 2n 80p 80p 9.92n 20n)
Vrefsrc refsrc 0 pulse({supply} 0 {2n+skew} 80p 80p 9.92n 20n)
Xdrvdn div divsrc vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xdrvdp div divsrc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xdrvrn ref refsrc vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xdrvrp ref refsrc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
Cw_div div 0 2f
Cw_ref ref 0 2f

Xdut vdd vss div ref late bbpd

* next stage: one minimum inverter
Xloadn lateo late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
Xloadp lateo late vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
Cw_late late 0 2f

.control
set num_threads=1

* bisection on the skew at which late flips
* State lives in the const plot because every tran makes a new current plot.
* The bracket reaches 120 ps either side, past the 80 ps limit, so an offset outside it fails the
* bench as it would fail the row. It is off-centre so that no step puts both edges on one
* breakpoint. Seven halvings leave a bracket of 1.9 ps. The 10 ps step limit moves the offset by
* 0.3 ps or less against a 5 ps one.
let lo = -120.47e-12
let hi = 119.53e-12
let step = 0
let ok = 1
while step lt 9
  if step = 0
    let skewnow = lo
  else
    if step = 1
      let skewnow = hi
    else
      let skewnow = (lo + hi)/2
    end
  end
  alterparam skew = $&skewnow
  reset
  tran 5p 24n 0 10p

* two div edges, late averaged over 1 ns windows that start 1 ns after each
* The second edge decides, because it follows a decision at the same skew.
* The windows are averaged rather than measured so that a missing run leaves
* no number behind: an empty window gives no decision.
  let win1 = (time gt 3n) * (time lt 4n)
  let win2 = (time gt 23n) * (time lt 24n)
  let half = 0.5*mean(v(vdd))
  set dfail = 1
  if mean(win1) gt 0 and mean(win2) gt 0
    set dfail = 0
  end
  let d1 = mean(v(late)*win1)/mean(win1)
  let d2 = mean(v(late)*win2)/mean(win2)
  let both = (d1 gt half) + (d2 gt half)
  let second = d2 gt half
  set nlate = "$&both"
  set late2 = "$&second"
  setplot const
  destroy all

  if $dfail = 1
    echo bbpd bench: no samples in a decision window at skew $&skewnow
    let ok = 0
    break
  end
  if $nlate = 1
    echo note: the first edge, which follows the power-up state, disagrees at skew $&skewnow
  end
  if step = 0
    if $late2 = 0
      echo bbpd bench: late is low with ref 120 ps ahead of div, the offset lies outside the bracket
      let ok = 0
      break
    end
  end
  if step = 1
    if $late2 = 1
      echo bbpd bench: late is high with ref 120 ps behind div, the offset lies outside the bracket
      let ok = 0
      break
    end
  end
  if step gt 1
    if $late2 = 1
      let lo = skewnow
    else
      let hi = skewnow
    end
  end
  let step = step + 1
end

if ok = 1
  let offset_signed_ps = 1e12*(lo + hi)/2
  let static_phase_error_ps = abs(offset_signed_ps)
  let bracket_ps = 1e12*(hi - lo)
  echo bisection bracket $&bracket_ps ps
  print offset_signed_ps
  print static_phase_error_ps
else
  echo bbpd bench: no offset, the bisection did not complete
end

* processor time of the run
* ngspice's rusage reports wall time, so the CPU time is read from /proc. The line has no
* '=', so it is not taken for a figure.
echo cpu `python3 -c "import os; t = open('/proc/$$/stat').read().split(); print('%.1f' % ((int(t[13]) + int(t[14])) / os.sysconf('SC_CLK_TCK')))"` s
.endc
.end
