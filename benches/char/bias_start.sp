* bias start-up, currents, vref and power (run from the project root: ngspice -b benches/char/bias_start.sp)
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/bias.spice
.include spice/vtoi.spice
.param vdd=1.8
.temp 27
.options num_threads=1 method=trap

* supply ramp from 0 V in 2 us; en rises with it and falls at 40 us
vsup vdd 0 pwl(0 0 2u {vdd})
vsupv vddv 0 pwl(0 0 2u {vdd})
vencmp encmp 0 pwl(0 0 40u 0 40.1u {vdd})
xdrvp en encmp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xdrvn en encmp 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

xb vdd 0 en cp dac ring vref bias

* receivers: the diode PMOS of cp (20 x 1/2) and of dac (500 x 0.42/4)
vmcp cprx cp 0
xrcp cprx cprx vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=20
vmdac dacrx dac 0
xrdac dacrx dacrx vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42 m=500

* ictl stand-in: the ring's diode NMOS (8/0.3, about 100 uA) with vtoi, its vp at vref, and
* 30 uA for the dac and the pump's share
vmring ring ictl 0
vmvtoi vout ictl 0
xv vddv 0 vref vref vout vtoi
iother 0 ictl 30u
xring ictl ictl 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.3 as=2.32 ad=2.32 ps=16.58 pd=16.58
Cw_ictl ictl 0 20f

* second copy with ictl held 0.71 V below vdd, the least headroom the ring allows
vsup2 vdd2 0 pwl(0 0 2u {vdd})
xbhi vdd2 0 en cphi dachi ringhi vrefhi bias
vcphi cphi 0 1
vdachi dachi 0 1
vmhi ringhi ictlhi 0
vhi ictlhi 0 {vdd-0.71}
Cvrefhi vrefhi 0 1p

* vref load: 20 uA drawn from 20 us, 20 uA pushed in from 30 us
iload vref 0 pwl(0 0 20u 0 20.1u 20u 30u 20u 30.1u -20u 36u -20u 36.1u 0)

.control
set num_threads=1
tran 5n 50u uic
let bad = 0
let nf = -1e30

let m_ib_cp = nf
meas tran m_ib_cp avg i(vmcp) from=15u to=19u > /dev/null
let m_ib_dac = nf
meas tran m_ib_dac avg i(vmdac) from=15u to=19u > /dev/null
let m_ib_ring = nf
meas tran m_ib_ring avg i(vmring) from=15u to=19u > /dev/null
let m_ib_hi = nf
meas tran m_ib_hi avg i(vmhi) from=15u to=19u > /dev/null
let m_vref = nf
meas tran m_vref avg v(vref) from=15u to=19u > /dev/null
let m_vsrc = nf
meas tran m_vsrc avg v(vref) from=27u to=29.9u > /dev/null
let m_vsnk = nf
meas tran m_vsnk avg v(vref) from=34u to=35.9u > /dev/null
let m_isup = nf
meas tran m_isup avg i(vsup) from=15u to=19u > /dev/null
let m_vsupply = nf
meas tran m_vsupply avg v(vdd) from=15u to=19u > /dev/null
let m_ioff = nf
meas tran m_ioff avg i(vsup) from=47u to=50u > /dev/null
let m_cpoff = nf
meas tran m_cpoff avg i(vmcp) from=47u to=50u > /dev/null
let m_ringoff = nf
meas tran m_ringoff avg i(vmring) from=47u to=50u > /dev/null
let m_vtoion = nf
meas tran m_vtoion avg i(vmvtoi) from=15u to=19u > /dev/null
let m_vtoioff = nf
meas tran m_vtoioff avg i(vmvtoi) from=47u to=50u > /dev/null
let m_vrefmax = nf
meas tran m_vrefmax max v(vref) from=20u to=40u > /dev/null
let m_vrefmin = nf
meas tran m_vrefmin min v(vref) from=20u to=40u > /dev/null
let m_tstart = nf
meas tran m_tstart when i(vmcp)=5u rise=1 > /dev/null

if m_ib_cp = nf
  let bad = bad + 1
end
if m_ib_dac = nf
  let bad = bad + 1
end
if m_ib_ring = nf
  let bad = bad + 1
end
if m_ib_hi = nf
  let bad = bad + 1
end
if m_vref = nf
  let bad = bad + 1
end
if m_vsrc = nf
  let bad = bad + 1
end
if m_vsnk = nf
  let bad = bad + 1
end
if m_isup = nf
  let bad = bad + 1
end
if m_vsupply = nf
  let bad = bad + 1
end
if m_ioff = nf
  let bad = bad + 1
end
if m_cpoff = nf
  let bad = bad + 1
end
if m_ringoff = nf
  let bad = bad + 1
end
if m_vtoion = nf
  let bad = bad + 1
end
if m_vtoioff = nf
  let bad = bad + 1
end
if m_vrefmax = nf
  let bad = bad + 1
end
if m_vrefmin = nf
  let bad = bad + 1
end
if m_tstart = nf
  let bad = bad + 1
end

* power includes the 20 uA that the receivers draw through the two sinks, not the V-to-I
if bad = 0
  let ib_cp_ua = m_ib_cp*1e6
  let ib_dac_ua = m_ib_dac*1e6
  let ib_ring_ua = m_ib_ring*1e6
  let ib_ring_headroom_ua = m_ib_hi*1e6
  let vref_v = m_vref
  let vref_rout_ohm = (m_vsnk - m_vsrc)/40u
  let vref_swing_mv = 1000*(m_vrefmax - m_vrefmin)
  let bias_power_uw = -1e6*m_vsupply*m_isup
  let off_supply_na = abs(m_ioff)*1e9
  let off_outputs_na = 1e9*(abs(m_cpoff) + abs(m_ringoff))
  let vtoi_i0_ua = m_vtoion*1e6
  let vtoi_off_na = abs(m_vtoioff)*1e9
  let start_us = m_tstart*1e6
  echo "ib_cp_ua = $&ib_cp_ua"
  echo "ib_dac_ua = $&ib_dac_ua"
  echo "ib_ring_ua = $&ib_ring_ua"
  echo "ib_ring_headroom_ua = $&ib_ring_headroom_ua"
  echo "vref_v = $&vref_v"
  echo "vref_rout_ohm = $&vref_rout_ohm"
  echo "vref_swing_mv = $&vref_swing_mv"
  echo "bias_power_uw = $&bias_power_uw"
  echo "off_supply_na = $&off_supply_na"
  echo "off_outputs_na = $&off_outputs_na"
  echo "start_us = $&start_us"
  echo "vtoi_i0_ua = $&vtoi_i0_ua"
  echo "vtoi_off_na = $&vtoi_off_na"
else
  echo "bias_start: $&bad measurements failed"
end
.endc
.end
