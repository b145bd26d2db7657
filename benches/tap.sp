Purtick monitor tap: vco cycles in each tap_clk cycle at 1.0 GHz

.options num_threads=1
.param supply={vdd}
.param tvco=1n

Vdd vdd 0 {supply}
Vss vss 0 0

* vco through the ring's output stage
Vvcosrc vcosrc 0 pulse(0 {supply} 1n 60p 60p {tvco/2-60p} {tvco})
Xvd1n vcob vcosrc vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
Xvd1p vcob vcosrc vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
Xvd2n vco vcob vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xvd2p vco vcob vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
Cw_vcob vcob 0 1f
Cw_vco vco 0 12f

Xdut vdd vss vco tap_clk tap

* next stage: the monitor's input gate and its route
Xln tapo tap_clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
Xlp tapo tap_clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
Cw_tap_clk tap_clk 0 5f
Cw_tapo tapo 0 1f

.control
set num_threads=1
tran 20p 240n

* two tap cycles to settle, then ten counted
let half = v(vdd)[0]/2
let vco_first = -1
let vco_last = -1
meas tran vco_first when v(vco)=$&half rise=1 > /dev/null
meas tran vco_last when v(vco)=$&half rise=181 > /dev/null
let vco_period = (vco_last - vco_first)/180

let edges = vector(11)
let missing = 0
if vco_first < 0 or vco_last < 0
  let missing = 1
end
let k = 0
while k < 11
  let rise = k + 3
  let tedge = -1
  meas tran tedge when v(tap_clk)=$&half rise=$&rise > /dev/null
  if tedge < 0
    let missing = missing + 1
  end
  let edges[k] = tedge
  let k = k + 1
end

if missing > 0
  echo "tap: $&missing edges missing, no count"
else
  let low = 1e9
  let high = -1
  let k = 0
  while k < 10
    let count = floor((edges[k+1] - vco_first)/vco_period) - floor((edges[k] - vco_first)/vco_period)
    if count < low
      let low = count
    end
    if count > high
      let high = count
    end
    let k = k + 1
  end
  echo "ratio_min = $&low"
  echo "ratio_max = $&high"
end

* processor time of the run
* ngspice's rusage reports wall time, so the CPU time is read from /proc. The line has no
* '=', so it is not taken for a figure.
echo cpu `python3 -c "import os; t = open('/proc/$$/stat').read().split(); print('%.1f' % ((int(t[13]) + int(t[14])) / os.sysconf('SC_CLK_TCK')))"` s
.endc

.end
