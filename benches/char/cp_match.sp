Purtick charge pump: current by trim and up/dn match over vp (run from the project root: ngspice -b benches/char/cp_match.sp)

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/cp.spice
.options num_threads=1
.temp 27
.param supply=1.8
.csparam supply={supply}

Vdd vdd 0 {supply}
Vss vss 0 0

* stand-in for the bias: a 10 uA sink on ib_cp
Iib ib_cp 0 10u

* logic levels through driver inverters, each source is the complement of its pin
.subckt drv vdd vss in out
Xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
Xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
.ends drv
Vupn upn 0 0
Vupbn upbn 0 {supply}
Vdnn dnn 0 {supply}
Vdnbn dnbn 0 0
Xdup vdd vss upn up drv
Xdupb vdd vss upbn upb drv
Xddn vdd vss dnn dn drv
Xddnb vdd vss dnbn dnb drv
Vt4 t4n 0 0
Vt3 t3n 0 0
Vt2 t2n 0 0
Vt1 t1n 0 0
Vt0 t0n 0 0
Xdt4 vdd vss t4n trim4 drv
Xdt3 vdd vss t3n trim3 drv
Xdt2 vdd vss t2n trim2 drv
Xdt1 vdd vss t1n trim1 drv
Xdt0 vdd vss t0n trim0 drv

* vp held by a source; positive current is sourced by the pump
Vvp vp 0 0.9
Xdut vdd vss up upb dn dnb vp ib_cp trim4 trim3 trim2 trim1 trim0 cp

.control
set num_threads=1
set sup = "$&supply"

* up/dn match at trim 31, lowest supply, vp 0.6 to 1.2 V
alter vdd dc = 1.71
alter vupbn dc = 1.71
alter vdnn dc = 1.71
dc vvp 0.6 1.2 0.02
let iup = i(vvp)
alter vupn dc = 1.71
alter vupbn dc = 0
alter vdnn dc = 0
alter vdnbn dc = 1.71
dc vvp 0.6 1.2 0.02
let idn = -i(vvp)
let mism = 100*(dc1.iup - idn)/(0.5*(dc1.iup + idn))
let mismatch_max_pct = vecmax(abs(mism))
let iup_vp0p6_ua = 1e6*dc1.iup[0]
let idn_vp0p6_ua = 1e6*idn[0]
let iup_vp1p2_ua = 1e6*dc1.iup[30]
let idn_vp1p2_ua = 1e6*idn[30]
print iup_vp0p6_ua idn_vp0p6_ua iup_vp1p2_ua idn_vp1p2_ua
print mismatch_max_pct

* I_p at trim 4, 13 and 31, vp 0.9 V, corner supply
alter vdd dc = $sup
alter vvp dc = 0.9

* trim 4
alter vt4 dc = $sup
alter vt3 dc = $sup
alter vt2 dc = 0
alter vt1 dc = $sup
alter vt0 dc = $sup
alter vupn dc = 0
alter vupbn dc = $sup
alter vdnn dc = $sup
alter vdnbn dc = 0
op
let ipu = 1e6*i(vvp)
set ipu = "$&ipu"
alter vupn dc = $sup
alter vupbn dc = 0
alter vdnn dc = 0
alter vdnbn dc = $sup
op
let ipd = -1e6*i(vvp)
echo ip_up_trim4_ua = $ipu
echo ip_dn_trim4_ua = $&ipd

* trim 13
alter vt4 dc = $sup
alter vt3 dc = 0
alter vt2 dc = 0
alter vt1 dc = $sup
alter vt0 dc = 0
alter vupn dc = 0
alter vupbn dc = $sup
alter vdnn dc = $sup
alter vdnbn dc = 0
op
let ipu = 1e6*i(vvp)
set ipu = "$&ipu"
alter vupn dc = $sup
alter vupbn dc = 0
alter vdnn dc = 0
alter vdnbn dc = $sup
op
let ipd = -1e6*i(vvp)
echo ip_up_trim13_ua = $ipu
echo ip_dn_trim13_ua = $&ipd

* trim 31
alter vt4 dc = 0
alter vt3 dc = 0
alter vt2 dc = 0
alter vt1 dc = 0
alter vt0 dc = 0
alter vupn dc = 0
alter vupbn dc = $sup
alter vdnn dc = $sup
alter vdnbn dc = 0
op
let ipu = 1e6*i(vvp)
set ipu = "$&ipu"
alter vupn dc = $sup
alter vupbn dc = 0
alter vdnn dc = 0
alter vdnbn dc = $sup
op
let ipd = -1e6*i(vvp)
echo ip_up_trim31_ua = $ipu
echo ip_dn_trim31_ua = $&ipd

* supply current at trim 31, idle (both sources steered to the dummy)
alter vupn dc = $sup
alter vupbn dc = 0
alter vdnn dc = $sup
alter vdnbn dc = 0
op
let idd_idle_ua = -1e6*i(vdd)
print idd_idle_ua

* dummy against vp, idle at trim 31, over the same vp range
dc vvp 0.6 1.2 0.02
let dummy_offset = 1e3*abs(v(xdut.dummy) - v(vp))
let dummy_offset_max_mv = vecmax(dummy_offset)
let dummy_offset_vp0p9_mv = dummy_offset[15]
print dummy_offset_max_mv dummy_offset_vp0p9_mv
.endc
.end
