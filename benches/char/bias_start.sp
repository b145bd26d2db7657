* bias start-up, currents, vref and power (run from the project root: ngspice -b benches/char/bias_start.sp)
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/bias.spice
.param vdd=1.8
.temp 27
.options num_threads=1 method=trap

* supply ramp from 0 V in 2 us; en rises with it and falls at 50 us
vsup vdd 0 pwl(0 0 2u {vdd})
vencmp encmp 0 pwl(0 0 50u 0 50.1u {vdd})
xdrvp en encmp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xdrvn en encmp 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

xb vdd 0 en cp dac ring vref bias

* receivers: the pump's reference diode (20 x 1/2) and the DAC's, near vdd - 0.8 V at 20 uA
vmcp cprx cp 0
xrcp cprx cprx vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=20
vmdac dacrx dac 0
xrdac dacrx dacrx vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58 m=4

* ictl: the ring's input diode, with the DAC and V-to-I as an ideal 380 uA
vmring ring ictl 0
xring ictl ictl 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58 m=48
iother 0 ictl pwl(0 0 2u 380u)
Cw_ictl ictl 0 20f

* vref into the V-to-I's R_p and R_d, returned to an ideal 0.9 V; 50 uA drawn from 30 us and
* 50 uA pushed in from 40 us
rload vref vload 3.3k
vload vload 0 0.9
iload vref 0 pwl(0 0 30u 0 30.1u 50u 40u 50u 40.1u -50u 46u -50u 46.1u 0)

* second copy with ictl held 0.81 V below vdd, 0.9 V at the low supply
vsup2 vdd2 0 pwl(0 0 2u {vdd})
xbhi vdd2 0 en cphi dachi ringhi vrefhi bias
vcphi cphi 0 {vdd-0.75}
vdachi dachi 0 {vdd-0.8}
vmhi ringhi ictlhi 0
vhi ictlhi 0 {vdd-0.81}
Cvrefhi vrefhi 0 1p

.control
set num_threads=1
tran 5n 60u uic
let bad = 0
let nf = -1e30

let m_ib_cp = nf
meas tran m_ib_cp avg i(vmcp) from=24u to=29u > /dev/null
let m_ib_dac = nf
meas tran m_ib_dac avg i(vmdac) from=24u to=29u > /dev/null
let m_ib_ring = nf
meas tran m_ib_ring avg i(vmring) from=24u to=29u > /dev/null
let m_ib_hi = nf
meas tran m_ib_hi avg i(vmhi) from=24u to=29u > /dev/null
let m_vref = nf
meas tran m_vref avg v(vref) from=24u to=29u > /dev/null
let m_vsrc = nf
meas tran m_vsrc avg v(vref) from=37u to=39.9u > /dev/null
let m_vsnk = nf
meas tran m_vsnk avg v(vref) from=44u to=45.9u > /dev/null
let m_isup = nf
meas tran m_isup avg i(vsup) from=24u to=29u > /dev/null
let m_vsupply = nf
meas tran m_vsupply avg v(vdd) from=24u to=29u > /dev/null
let m_ioff = nf
meas tran m_ioff avg i(vsup) from=57u to=60u > /dev/null
let m_cpoff = nf
meas tran m_cpoff avg i(vmcp) from=57u to=60u > /dev/null
let m_ringoff = nf
meas tran m_ringoff avg i(vmring) from=57u to=60u > /dev/null
let m_vrefoff = nf
meas tran m_vrefoff avg v(vref) from=57u to=60u > /dev/null
let ringlevel = 0.98*m_ib_ring
let vreflevel = 0.99*m_vref
set ringlevel = "$&ringlevel"
set vreflevel = "$&vreflevel"
let m_ringset = nf
meas tran m_ringset when i(vmring)=$ringlevel rise=1 > /dev/null
let m_vrefset = nf
meas tran m_vrefset when v(vref)=$vreflevel rise=1 > /dev/null
let m_vrefmax = nf
meas tran m_vrefmax max v(vref) from=30u to=50u > /dev/null
let m_vrefmin = nf
meas tran m_vrefmin min v(vref) from=30u to=50u > /dev/null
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
if m_vrefoff = nf
  let bad = bad + 1
end
if m_ringset = nf
  let bad = bad + 1
end
if m_vrefset = nf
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

* power includes the floor and the 30 uA that the receivers draw through the two sinks; the
* start-up time is the latest of the pump's sink passing 5 uA, the floor reaching 98 % and vref 99 %
if bad = 0
  let ib_cp_ua = m_ib_cp*1e6
  let ib_dac_ua = m_ib_dac*1e6
  let ib_ring_ua = m_ib_ring*1e6
  let ib_ring_headroom_ua = m_ib_hi*1e6
  let vref_v = m_vref
  let vref_rout_ohm = abs(m_vsnk - m_vsrc)/100u
  let vref_swing_mv = 1000*(m_vrefmax - m_vrefmin)
  let bias_power_uw = -1e6*m_vsupply*m_isup
  let off_supply_na = abs(m_ioff)*1e9
  let off_outputs_na = 1e9*(abs(m_cpoff) + abs(m_ringoff))
  let vref_off_mv = 1000*m_vrefoff
  let ring_start_us = m_ringset*1e6
  let vref_start_us = m_vrefset*1e6
  let start_us = m_tstart*1e6
  if m_ringset > m_tstart
    let start_us = m_ringset*1e6
  end
  if m_vrefset > m_ringset & m_vrefset > m_tstart
    let start_us = m_vrefset*1e6
  end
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
  echo "ring_start_us = $&ring_start_us"
  echo "vref_start_us = $&vref_start_us"
  echo "vref_off_mv = $&vref_off_mv"
else
  echo "bias_start: $&bad measurements failed"
end
.endc
.end
