Purtick BBPD: div-to-late delay and power (run from the project root: ngspice -b benches/char/bbpd_timing.sp)

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/bbpd.spice
.options num_threads=1
.temp 27
.param supply=1.8 skew=-100p refwidth=9.92n

Vdd vdd 0 {supply}
Vddbbpd vddbbpd 0 {supply}
Vss vss 0 0

* div at 50 MHz and ref at 25 MHz through driver inverters; the sources fall where div and
* ref rise. ref's width sets the decision at the second div edge, opposite to the third.
Vdivsrc divsrc 0 pulse({supply} 0 2n 80p 80p 9.92n 20n)
Vrefsrc refsrc 0 pulse({supply} 0 {2n+skew} 80p 80p {refwidth} 40n)
Xdrvdn div divsrc vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xdrvdp div divsrc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xdrvrn ref refsrc vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xdrvrp ref refsrc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
Cw_div div 0 2f
Cw_ref ref 0 2f

Xdut vddbbpd vss div ref late bbpd

* next stage: one minimum inverter
Xloadn lateo late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
Xloadp lateo late vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
Cw_late late 0 2f

.control
set num_threads=1

* delay from the third div edge to the late edge that follows it
foreach sk 100e-12 20e-12 5e-12 2e-12
  alterparam skew = -$sk
  alterparam refwidth = 9.92n
  reset
  tran 2p 44n
  let half = 0.5*mean(v(vdd))
  meas tran tdiv when v(div)=half rise=3
  meas tran tlate when v(late)=half rise=1 from=42n
  meas tran idd avg i(vddbbpd) from=2n to=42n
  let rise_ps = 1e12*(tlate - tdiv)
  let pwr = -1e6*idd*mean(v(vddbbpd))
  set rise_ps = "$&rise_ps"
  set pwr = "$&pwr"

  alterparam skew = $sk
  alterparam refwidth = 29.92n
  reset
  tran 2p 44n
  let half = 0.5*mean(v(vdd))
  meas tran tdiv when v(div)=half rise=3
  meas tran tlate when v(late)=half fall=1 from=42n
  let fall_ps = 1e12*(tlate - tdiv)
  echo ref $sk ahead: div_to_late_rise_ps = $rise_ps, behind: div_to_late_fall_ps = $&fall_ps, bbpd_power_uw = $pwr
end
.endc
.end
