* vtoi slope, I0, R_p/R_d ratio, ripple pole and amplifier lag (run from the project root: ngspice -b benches/char/vtoi_gain.sp)
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/cp.spice
.include spice/vtoi.spice
.param vdd=1.8
.temp 27
.options num_threads=1 method=trap

vsup vdd 0 {vdd}

* vref as the bias delivers it at worst: 0.9 V behind 66 ohm, one resistor for each copy
vvref vref0 0 0.9

* ictl stand-in: the ring's input diode with 0.7 mA more from the floor and the DAC
.subckt ictl_load ictl
xring ictl ictl 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 m=48 as=2.32 ad=2.32 ps=16.58 pd=16.58
iother 0 ictl 0.7m
Cw_ictl ictl 0 20f
.ends ictl_load

* vp held at vref + vdiff; the source current is the R_p current
rvref vref0 vref 66
vdiff vp vref dc 0
vmout out ictl 0
xv vdd 0 vp vref out vtoi
xload ictl ictl_load

* copy with ictl held at 0.9 V, the highest the loop uses
rvrefh vref0 vrefh 66
evh vph vrefh vp vref 1
vmh outh ictlh 0
vh ictlh 0 0.9
xvh vdd 0 vph vrefh outh vtoi

* copy for the transconductor's bandwidth, vp driven against vref
rvrefg vref0 vrefg 66
vdiffg vpg vrefg dc 0 ac 1
vmg outg ictlg 0
xvg vdd 0 vpg vrefg outg vtoi
xloadg ictlg ictl_load

* copy for the small-signal ripple pole: the pump's current into vp
rvrefac vref0 vrefac 66
xvac vdd 0 vpac vrefac outac vtoi
iac 0 vpac dc 0 ac 1
vac outac 0 0.82

* copy driven by the pump: one 400 ps up pulse at trim 13, the lock trim
.subckt drv vdd vss in out
Xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
Xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
.ends drv
Iib ib_cp 0 10u
Vupn upn 0 pulse({vdd} 0 10n 30p 30p 370p 1)
Vdnn dnn 0 {vdd}
Xdup vdd 0 upn up drv
Xdupb vdd 0 up upb drv
Xddn vdd 0 dnn dn drv
Xddnb vdd 0 dn dnb drv
Vt4 t4n 0 {vdd}
Vt3 t3n 0 0
Vt2 t2n 0 0
Vt1 t1n 0 {vdd}
Vt0 t0n 0 0
Xdt4 vdd 0 t4n trim4 drv
Xdt3 vdd 0 t3n trim3 drv
Xdt2 vdd 0 t2n trim2 drv
Xdt1 vdd 0 t1n trim1 drv
Xdt0 vdd 0 t0n trim0 drv
Xcp vdd 0 up upb dn dnb vpcp ib_cp trim4 trim3 trim2 trim1 trim0 cp
vpump vpcp vpp 0
Cw_vp vpp 0 3f
rvrefp vref0 vrefp 66
vmp outp ictlp 0
xvp vdd 0 vpp vrefp outp vtoi
xloadp ictlp ictl_load

.control
set num_threads=1
dc vdiff -0.17 0.17 0.01
let bad = 0
let nf = -1e30
let iout = i(vmout)

let m_i0 = nf
meas dc m_i0 find iout at=0 > /dev/null
let m_ilo = nf
meas dc m_ilo find iout at=-0.16 > /dev/null
let m_ihi = nf
meas dc m_ihi find iout at=0.16 > /dev/null
* R_p from the source current at the top of the swing
let vdrop = v(vp) - v(vref)
let m_vrp = nf
meas dc m_vrp find vdrop at=0.16 > /dev/null
let m_irp = nf
meas dc m_irp find i(vdiff) at=0.16 > /dev/null
let m_rp = nf
if m_vrp > 0
  if m_irp < 0
    let m_rp = -m_vrp/m_irp
  end
end
let m_vref = nf
meas dc m_vref find v(vref) at=0 > /dev/null
let m_vctl = nf
meas dc m_vctl max v(ictl) from=-0.16 to=0.16 > /dev/null

* straight line through the ends; the greatest departure from it is the linearity error
let vd = v(vp,vref)
let slope_all = (m_ihi - m_ilo)/0.32
let line = m_ilo + slope_all*(vd + 0.16)
let dev = abs(iout - line)
let m_dev = nf
meas dc m_dev max dev from=-0.16 to=0.16 > /dev/null
let hdev = abs(i(vmh) - iout)/iout
let m_hdev = nf
meas dc m_hdev max hdev from=-0.16 to=0.16 > /dev/null
* slope over the central +-50 mV, the small-signal figure
let m_ia = nf
meas dc m_ia find iout at=-0.05 > /dev/null
let m_ib = nf
meas dc m_ib find iout at=0.05 > /dev/null

if m_i0 = nf
  let bad = bad + 1
end
if m_ilo = nf
  let bad = bad + 1
end
if m_ihi = nf
  let bad = bad + 1
end
if m_rp = nf
  let bad = bad + 1
end
if m_vref = nf
  let bad = bad + 1
end
if m_vctl = nf
  let bad = bad + 1
end
if m_dev = nf
  let bad = bad + 1
end
if m_ia = nf
  let bad = bad + 1
end
if m_hdev = nf
  let bad = bad + 1
end
if m_ib = nf
  let bad = bad + 1
end

* the ac and tran runs open new plots, so the dc results are carried over by name
let slope_central = nf
let ratio = nf
if bad = 0
  let slope_central = (m_ib - m_ia)/0.1
  let ratio = m_rp*slope_central
end
set dcbad = "$&bad"
set i0 = "$&m_i0"
set sc = "$&slope_central"
set sa = "$&slope_all"
set rpm = "$&m_rp"
set rat = "$&ratio"
set dev = "$&m_dev"
set ilo = "$&m_ilo"
set ihi = "$&m_ihi"
set vr = "$&m_vref"
set vc = "$&m_vctl"
set hd = "$&m_hdev"

ac dec 40 100k 1g
let nf = -1e30
let bad = $dcbad
let zp = abs(v(vpac))
let m_z0 = nf
meas ac m_z0 find zp at=100k > /dev/null
let m_fr = nf
if m_z0 > 0
  let zc = m_z0/sqrt(2)
  meas ac m_fr when zp=zc > /dev/null
end
let gmv = abs(i(vmg))
let m_gv0 = nf
meas ac m_gv0 find gmv at=100k > /dev/null
let m_gvpk = vecmax(gmv)
let m_fgv = nf
if m_gv0 > 0
  let gvc = m_gv0/sqrt(2)
  meas ac m_fgv when gmv=gvc > /dev/null
end
if m_gv0 = nf
  let bad = bad + 1
end
if m_fgv = nf
  let bad = bad + 1
end
if m_z0 = nf
  let bad = bad + 1
end
if m_fr = nf
  let bad = bad + 1
end
set acbad = "$&bad"
set fac = "$&m_fr"
set fgv = "$&m_fgv"
set gpk = "$&m_gvpk"
set gv0 = "$&m_gv0"

* The pulse's response is fitted to a pole and a delay. The pole comes from the decay between 40
* and 100 ns; the charge and the centroid take the fitted tail beyond 110 ns. The delay is what
* the centroid holds beyond the pump's own centroid and the pole, and the lag is its frequency.
* Gear here: under trap the ammeter's current rings after the pulse's edges and its integral
* reads the pump's charge about 1.5 % low.
option method=gear
tran 10p 110n 0 20p
let nf = -1e30
let bad = $acbad
let di = i(vmp) - i(vmp)[0]
let ip = i(vpump) - i(vpump)[0]
let tdi = di*time
let tip = ip*time
let m_qo = nf
meas tran m_qo integ di from=9n to=110n > /dev/null
let m_mo = nf
meas tran m_mo integ tdi from=9n to=110n > /dev/null
let m_qp = nf
meas tran m_qp integ ip from=9n to=110n > /dev/null
let m_mp = nf
meas tran m_mp integ tip from=9n to=110n > /dev/null
let m_d40 = nf
meas tran m_d40 find di at=40n > /dev/null
let m_d100 = nf
meas tran m_d100 find di at=100n > /dev/null
let m_d110 = nf
meas tran m_d110 find di at=110n > /dev/null
let m_tau = nf
if m_d40 > 0
  if m_d100 > 0
    if m_d40 > m_d100
      let m_tau = 60n/ln(m_d40/m_d100)
    end
  end
end
if m_tau = nf
  let bad = bad + 1
end
if m_qp <= 0
  let bad = bad + 1
end
if m_qo <= 0
  let bad = bad + 1
end

if bad = 0
  let qo = m_qo + m_d110*m_tau
  let mo = m_mo + m_d110*m_tau*(110n + m_tau)
  let delay = mo/qo - m_mp/m_qp - m_tau
  let vtoi_i0_ua = $i0*1e6
  let vtoi_rd_eff_kohm = 1e-3/$sc
  let vtoi_rd_wide_kohm = 1e-3/$sa
  let vtoi_rp_kohm = $rpm*1e-3
  let vtoi_ratio_dc = $rat
  let vtoi_lin_err_pct = 100*$dev/(0.32*$sa)
  let vtoi_iout_min_ua = $ilo*1e6
  let vtoi_iout_max_ua = $ihi*1e6
  let vtoi_ripple_pole_ac_mhz = $fac*1e-6
  let vtoi_gm_bw_mhz = $fgv*1e-6
  let vtoi_gm_peak = $gpk/$gv0
  let vref_v = $vr
  let ictl_max_v = $vc
  let vtoi_headroom_err_pct = 100*$hd
  let vtoi_pump_charge_fc = m_qp*1e15
  let vtoi_ratio = qo/m_qp
  let vtoi_ripple_pole_mhz = 1e-6/(2*pi*m_tau)
  let vtoi_delay_ns = delay*1e9
  echo "vtoi_i0_ua = $&vtoi_i0_ua"
  echo "vtoi_rd_eff_kohm = $&vtoi_rd_eff_kohm"
  echo "vtoi_rd_wide_kohm = $&vtoi_rd_wide_kohm"
  echo "vtoi_rp_kohm = $&vtoi_rp_kohm"
  echo "vtoi_ratio_dc = $&vtoi_ratio_dc"
  echo "vtoi_lin_err_pct = $&vtoi_lin_err_pct"
  echo "vtoi_iout_min_ua = $&vtoi_iout_min_ua"
  echo "vtoi_iout_max_ua = $&vtoi_iout_max_ua"
  echo "vtoi_ripple_pole_ac_mhz = $&vtoi_ripple_pole_ac_mhz"
  echo "vtoi_gm_bw_mhz = $&vtoi_gm_bw_mhz"
  echo "vtoi_gm_peak = $&vtoi_gm_peak"
  echo "vref_v = $&vref_v"
  echo "ictl_max_v = $&ictl_max_v"
  echo "vtoi_headroom_err_pct = $&vtoi_headroom_err_pct"
  echo "vtoi_pump_charge_fc = $&vtoi_pump_charge_fc"
  echo "vtoi_ratio = $&vtoi_ratio"
  echo "vtoi_ripple_pole_mhz = $&vtoi_ripple_pole_mhz"
  echo "vtoi_delay_ns = $&vtoi_delay_ns"
  if delay > 0
    let vtoi_lag_mhz = 1e-6/(2*pi*delay)
    let vtoi_lag_over_pole = vtoi_lag_mhz/vtoi_ripple_pole_mhz
    echo "vtoi_lag_mhz = $&vtoi_lag_mhz"
    echo "vtoi_lag_over_pole = $&vtoi_lag_over_pole"
  end
else
  echo "vtoi_gain: $&bad measurements failed"
end
.endc
.end
