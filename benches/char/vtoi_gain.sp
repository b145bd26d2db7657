* vtoi slope, I0, R_p/R_d ratio and ripple pole (run from the project root: ngspice -b benches/char/vtoi_gain.sp)
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/bias.spice
.include spice/vtoi.spice
.param vdd=1.8
.temp 27
.options num_threads=1

vsup vdd 0 {vdd}
xb vdd 0 vdd cp dac ictl vref bias
vcp cp 0 1
vdac dac 0 1

* vp held at vref + vdiff; the source current is the R_p current
vdiff vp vref dc 0
vmout out ictl 0
xv vdd 0 vp vref out vtoi

* ictl stand-in: the ring's diode NMOS (8/0.3, about 100 uA) with 10 uA for the dac
idac 0 ictl 10u
xring ictl ictl 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.3 as=2.32 ad=2.32 ps=16.58 pd=16.58
Cw_ictl ictl 0 20f

* copy with ictl held 0.71 V below vdd, the least headroom the ring allows
evh vph vref vp vref 1
vmh outh ictlh 0
vh ictlh 0 {vdd-0.71}
xvh vdd 0 vph vref outh vtoi

* copy with its own bias for the transconductor's bandwidth, vp driven against vref
xbg vdd 0 vdd cpg dacg ictlg vrefg bias
vcpg cpg 0 1
vdacg dacg 0 1
vdiffg vpg vrefg dc 0 ac 1
vmg outg ictlg 0
xvg vdd 0 vpg vrefg outg vtoi
idacg 0 ictlg 10u
xringg ictlg ictlg 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.3 as=2.32 ad=2.32 ps=16.58 pd=16.58

* second copy for the ripple pole: the pump's current into vp
xvac vdd 0 vpac vref outac vtoi
iac 0 vpac dc 0 ac 1
vac outac 0 0.7

.control
set num_threads=1
dc vdiff -0.3 0.3 0.01
let bad = 0
let nf = -1e30
let iout = i(vmout)

let m_i0 = nf
meas dc m_i0 find iout at=0 > /dev/null
let m_ilo = nf
meas dc m_ilo find iout at=-0.3 > /dev/null
let m_ihi = nf
meas dc m_ihi find iout at=0.3 > /dev/null
* R_p from the source current at +0.2 V
let vdrop = v(vp) - v(vref)
let m_vrp = nf
meas dc m_vrp find vdrop at=0.2 > /dev/null
let m_irp = nf
meas dc m_irp find i(vdiff) at=0.2 > /dev/null
let m_rp = nf
if m_vrp > 0
  if m_irp < 0
    let m_rp = -m_vrp/m_irp
  end
end
let m_vref = nf
meas dc m_vref find v(vref) at=0 > /dev/null
let m_vctl = nf
meas dc m_vctl max v(ictl) > /dev/null

* straight line through the ends; the greatest departure from it is the linearity error
let vd = v(vp,vref)
let slope_all = (m_ihi - m_ilo)/0.6
let line = m_ilo + slope_all*(vd + 0.3)
let dev = abs(iout - line)
let m_dev = nf
meas dc m_dev max dev > /dev/null
let hdev = abs(i(vmh) - iout)/iout
let m_hdev = nf
meas dc m_hdev max hdev > /dev/null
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

* the ac run opens a new plot, so the dc results are carried over by name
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
let gmac = abs(i(vac))
let m_g0 = nf
meas ac m_g0 find gmac at=100k > /dev/null
let m_fg = nf
if m_g0 > 0
  let gc = m_g0/sqrt(2)
  meas ac m_fg when gmac=gc > /dev/null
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
if m_fg = nf
  let bad = bad + 1
end

if bad = 0
  let vtoi_i0_ua = $i0*1e6
  let vtoi_rd_eff_kohm = 1e-3/$sc
  let vtoi_rd_wide_kohm = 1e-3/$sa
  let vtoi_rp_kohm = $rpm*1e-3
  let vtoi_ratio = $rat
  let vtoi_lin_err_pct = 100*$dev/(0.6*$sa)
  let vtoi_iout_min_ua = $ilo*1e6
  let vtoi_iout_max_ua = $ihi*1e6
  let vtoi_ripple_pole_mhz = m_fr*1e-6
  let vtoi_path_bw_mhz = m_fg*1e-6
  let vtoi_gm_bw_mhz = m_fgv*1e-6
  let vtoi_gm_peak = m_gvpk/m_gv0
  let vref_v = $vr
  let ictl_max_v = $vc
  let vtoi_headroom_err_pct = 100*$hd
  echo "vtoi_i0_ua = $&vtoi_i0_ua"
  echo "vtoi_rd_eff_kohm = $&vtoi_rd_eff_kohm"
  echo "vtoi_rd_wide_kohm = $&vtoi_rd_wide_kohm"
  echo "vtoi_rp_kohm = $&vtoi_rp_kohm"
  echo "vtoi_ratio = $&vtoi_ratio"
  echo "vtoi_lin_err_pct = $&vtoi_lin_err_pct"
  echo "vtoi_iout_min_ua = $&vtoi_iout_min_ua"
  echo "vtoi_iout_max_ua = $&vtoi_iout_max_ua"
  echo "vtoi_ripple_pole_mhz = $&vtoi_ripple_pole_mhz"
  echo "vtoi_path_bw_mhz = $&vtoi_path_bw_mhz"
  echo "vtoi_gm_bw_mhz = $&vtoi_gm_bw_mhz"
  echo "vtoi_gm_peak = $&vtoi_gm_peak"
  echo "vref_v = $&vref_v"
  echo "ictl_max_v = $&ictl_max_v"
  echo "vtoi_headroom_err_pct = $&vtoi_headroom_err_pct"
else
  echo "vtoi_gain: $&bad measurements failed"
end
.endc
.end
