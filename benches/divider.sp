Purtick divider: vco edges per div_clk cycle against the ratio in force, at 1.15 GHz

.options num_threads=1 klu
.param supply={vdd}

Vdd vdd 0 {supply}
Vss vss 0 0

* ratio pin sources, timed from the expected div_clk edges
.include divider_stimulus.inc

* vco through the ring's output stage
Vvcosrc vcosrc 0 pulse(0 {supply} {tfirst-30p} 60p 60p {tvco/2-60p} {tvco})
Xvd1n vcob vcosrc vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
Xvd1p vcob vcosrc vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
Xvd2n vco vcob vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xvd2p vco vcob vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
Cw_vcob vcob 0 1f
Cw_vco vco 0 12f

* ratio drivers, as in the analog top
Xd4n ratio4 ratio_n4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
Xd4p ratio4 ratio_n4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xd3n ratio3 ratio_n3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
Xd3p ratio3 ratio_n3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xd2n ratio2 ratio_n2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
Xd2p ratio2 ratio_n2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xd1n ratio1 ratio_n1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
Xd1p ratio1 ratio_n1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xd0n ratio0 ratio_n0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
Xd0p ratio0 ratio_n0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
Cw_ratio4 ratio4 0 2f
Cw_ratio3 ratio3 0 2f
Cw_ratio2 ratio2 0 2f
Cw_ratio1 ratio1 0 2f
Cw_ratio0 ratio0 0 2f

Xdut vdd vss vco ratio4 ratio3 ratio2 ratio1 ratio0 div_clk divider

* next stages: pfd and bbpd input inverters and the route to them
Xl1n pfdin div_clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
Xl1p pfdin div_clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
Xl2n bbpdin div_clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
Xl2p bbpdin div_clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
Cw_div_clk div_clk 0 10f
Cw_pfdin pfdin 0 2f
Cw_bbpdin bbpdin 0 2f

* start in the end-of-cycle state, vco low: every cell at fo = 0, q2 = 1
.ic v(xdut.fo1)=0 v(xdut.fo2)=0 v(xdut.fo3)=0 v(xdut.fo4)=0
+ v(xdut.xc1.q2b)=0 v(xdut.xc2.q2b)=0 v(xdut.xc3.q2b)=0 v(xdut.q2b4)=0
+ v(xdut.rt1)={supply} v(xdut.rt2)={supply} v(div_clk)=0

.control
set num_threads=1
* The vco edges set the step wherever the limit is 40 ps or more. With a 20 ps limit div_clk
* comes 4 ps earlier (105 ps behind the vco edge instead of 109 ps) and counts the same.
tran 20p $&tstop 0 40p

* vco edges: the bench's own clock, so its crossings give the count before any time
let half = v(vdd)[0]/2
let vco_first = -1
let vco_last = -1
meas tran vco_first when v(vco)=$&half rise=1 > /dev/null
meas tran vco_last when v(vco)=$&half rise=1001 > /dev/null
let vco_period = (vco_last - vco_first)/1000

* div_clk edges
* A cycle that the divider has not finished by the end of the run counts as a miscount, so
* every edge that is measured exists and no meas can fail on a slow or stuck divider.
let above = v(div_clk) gt half
let points = length(above)
let last = points - 1
let before_last = points - 2
let step = above[1,$&last] - above[0,$&before_last]
let rises = floor((mean(step) + mean(abs(step)))*(points - 1)/2 + 0.5)
let found = rises
if found > cycles + 1
  let found = cycles + 1
end

let edges = vector(cycles + 1)
let k = 0
while k < found
  let rise = k + 1
  meas tran tedge when v(div_clk)=$&half rise=$&rise > /dev/null
  let edges[k] = tedge
  let k = k + 1
end

if vco_first < 0 or vco_last < 0
  echo "divider: no vco edges, no count"
else
  let bad = 0
  let k = 0
  while k < cycles
    if k + 1 < found
      let before = floor((edges[k] - vco_first)/vco_period)
      let after = floor((edges[k+1] - vco_first)/vco_period)
      let count = after - before
      let want = expected[k]
      if count <> want
        let bad = bad + 1
        echo "cycle $&k counted $&count for ratio $&want"
      end
    else
      let bad = bad + 1
      echo "cycle $&k not finished in the run"
    end
    let k = k + 1
  end
  echo "miscounts = $&bad"
end

* processor time of the run
* ngspice's rusage reports wall time, so the CPU time is read from /proc. The line has no
* '=', so it is not taken for a figure.
echo cpu `python3 -c "import os; t = open('/proc/$$/stat').read().split(); print('%.1f' % ((int(t[13]) + int(t[14])) / os.sysconf('SC_CLK_TCK')))"` s
.endc

.end
