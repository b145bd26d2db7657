Purtick PFD and pump: net charge per reference cycle in lock (run from the project root: ngspice -b benches/char/cp_charge.sp)

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/pfd.spice
.include spice/cp.spice
.options num_threads=1
.temp 27
.param supply=1.8 vpdc=0.9
.csparam supply={supply}

Vdd vdd 0 {supply}
Vss vss 0 0

* ref and div rise together at 50 MHz through driver inverters
Vdivsrc divsrc 0 pulse({supply} 0 2n 80p 80p 9.92n 20n)
Vrefsrc refsrc 0 pulse({supply} 0 2n 80p 80p 9.92n 20n)
.subckt drv vdd vss in out
Xn out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
.ends drv
Xddiv vdd vss divsrc div drv
Xdref vdd vss refsrc ref drv
Cw_div div 0 2f
Cw_ref ref 0 2f
Xdut vdd vss vdd ref div up upb dn dnb pfd
Cw_up up 0 5f
Cw_upb upb 0 5f
Cw_dn dn 0 5f
Cw_dnb dnb 0 5f

* pump at trim 13, the lock trim, bias stand-in of 10 uA; vp is held by a source in place of C_p
Iib ib_cp 0 10u
Xcp vdd vss up upb dn dnb vp ib_cp vss vdd vdd vss vdd cp
Vvp vp 0 {vpdc}

.control
set num_threads=1
* net charge over the third cycle, expressed as the phase offset that the pump would
* need to cancel it at I_p = 78 uA
foreach v 0.6 0.74 0.9 1.06 1.2
  alterparam vpdc = $v
  reset
  tran 2p 62n
  meas tran qnet integ i(vvp) from=41n to=61n
  meas tran qpeak max i(vvp) from=41n to=43n
  let q_fc = 1e15*qnet
  let offset_ps = 1e12*qnet/78e-6
  echo vp $v: net_charge_fc = $&q_fc equivalent_offset_ps = $&offset_ps
end
.endc
.end
