Purtick PFD: reset pulse width, skew transfer, enable and power (run from the project root: ngspice -b benches/char/pfd_reset.sp)

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/pfd.spice
.include spice/cp.spice
.options num_threads=1
.temp 27
.param supply=1.8 skew=0 enable=1 divperiod=20n
.csparam supply={supply}

Vdd vdd 0 {supply}
Vddpfd vddpfd 0 {supply}
Vss vss 0 0

* 50 MHz through driver inverters; the sources fall where div and ref rise
Vdivsrc divsrc 0 pulse({supply} 0 2n 80p 80p {divperiod/2-80p} {divperiod})
Vrefsrc refsrc 0 pulse({supply} 0 {2n+skew} 80p 80p 9.92n 20n)
Venn enn 0 {supply*(1-enable)}
.subckt drv vdd vss in out
Xn out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
.ends drv
Xddiv vdd vss divsrc div drv
Xdref vdd vss refsrc ref drv
Xden vdd vss enn en drv
Cw_div div 0 2f
Cw_ref ref 0 2f

Xdut vddpfd vss en ref div up upb dn dnb pfd
Cw_up up 0 5f
Cw_upb upb 0 5f
Cw_dn dn 0 5f
Cw_dnb dnb 0 5f

* next stage: the pump at trim 16 into a stand-in for vtoi (40 kohm to 0.9 V, 0.5 pF)
Iib ib_cp 0 10u
Vtrimhi trimhi 0 {supply}
Vtrimlo trimlo 0 0
Xcp vdd vss up upb dn dnb vp ib_cp trimhi trimlo trimlo trimlo trimlo cp
Rp vp vref 40k
Cp vp 0 0.5p
Vref vref 0 0.9

.control
set num_threads=1
set sup = "$&supply"

* up and dn pulse widths at the second rising edge, for each skew of ref after div
foreach sk 0 20e-12 -20e-12 -1e-9
  alterparam skew = $sk
  reset
  tran 2p 44n
  let half = 0.5*mean(v(vddpfd))
  meas tran tur when v(up)=half rise=2
  meas tran tuf when v(up)=half fall=2
  meas tran tdr when v(dn)=half rise=2
  meas tran tdf when v(dn)=half fall=2
  meas tran ipfd avg i(vddpfd) from=2n to=42n
  let wup = 1e12*(tuf - tur)
  let wdn = 1e12*(tdf - tdr)
  let pwr = -1e6*ipfd*mean(v(vddpfd))
  echo skew $sk: up_width_ps = $&wup dn_width_ps = $&wdn pfd_power_uw = $&pwr
end

* enable low: no pulse may appear
alterparam skew = 0
alterparam enable = 0
reset
tran 2p 44n
let upmax = vecmax(v(up))
let dnmax = vecmax(v(dn))
echo enable low: up_max_v = $&upmax dn_max_v = $&dnmax

* frequency detection: div 10 % slow, up must dominate over the beat
alterparam enable = 1
alterparam divperiod = 22n
reset
tran 10p 400n
let win = time gt 20n
let upduty = mean(v(up)*win)/mean(win)/mean(v(vddpfd))
let dnduty = mean(v(dn)*win)/mean(win)/mean(v(vddpfd))
echo div at 45.5 MHz: up_duty = $&upduty dn_duty = $&dnduty
.endc
.end
