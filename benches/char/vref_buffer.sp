* vref: level, supply pushing, output impedance, load steps and noise (run from the project root: ngspice -b benches/char/vref_buffer.sp)
.lib benches/char/corners.lib tt
.include spice/bias.spice
.options num_threads=1 method=trap

vsup vdd 0 dc {vdd} ac 1
xb vdd 0 vdd cp dac ring vref bias
vcp cp 0 {vdd-0.75}
vdac dac 0 {vdd-0.8}
vring ring ictl 0
xdiode ictl ictl 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58 m=48
iother 0 ictl 380u

* the V-to-I's R_p and R_d to its own 0.9 V, opened for the impedance sweep
rload vref vload 3.3k
vload vload 0 0.9

* load steps: 50 uA drawn from 2 us, 50 uA pushed in from 4 us, none from 6 us (5 ns edges)
istep vref 0 dc 0 ac 0 pwl(0 0 2u 0 2.005u 50u 4u 50u 4.005u -50u 6u -50u 6.005u 0)

* impedance probe
iprobe 0 vref dc 0 ac 0

.control
set num_threads=1
set bad = 0

* level and supply pushing
op
let v0 = v(vref)
let s = v(vdd)
let vlow = s - 0.05
let vhigh = s + 0.05
set vref0 = "$&v0"
set supply = "$&s"
set vlow = "$&vlow"
set vhigh = "$&vhigh"
alter vsup dc = $vlow
op
let v = v(vref)
set vref_low = "$&v"
alter vsup dc = $vhigh
op
let v = v(vref)
set vref_high = "$&v"
alter vsup dc = $supply

* noise with the resistive load, at 10 kHz, 100 kHz, 1 MHz and 10 MHz
noise v(vref) vsup dec 1 10k 10meg
setplot previous
let n = 1e9*onoise_spectrum
if length(n) = 4
  let n0 = n[0]
  let n1 = n[1]
  let n2 = n[2]
  let n3 = n[3]
  set noise0 = "$&n0"
  set noise1 = "$&n1"
  set noise2 = "$&n2"
  set noise3 = "$&n3"
else
  set bad = 1
end

* load steps
tran 1n 7u
let m_base = -1e30
let m_src = -1e30
let m_snk = -1e30
let m_peak1 = -1e30
let m_peak2 = -1e30
let m_peak3 = -1e30
let m_peak4 = -1e30
let m_late1 = -1e30
let m_late2 = -1e30
let m_late3 = -1e30
let m_late4 = -1e30
meas tran m_base avg v(vref) from=1.5u to=1.99u > /dev/null
meas tran m_src avg v(vref) from=3.5u to=3.99u > /dev/null
meas tran m_snk avg v(vref) from=5.5u to=5.99u > /dev/null
meas tran m_peak1 min v(vref) from=2u to=3u > /dev/null
meas tran m_peak2 max v(vref) from=4u to=5u > /dev/null
meas tran m_peak3 min v(vref) from=6u to=7u > /dev/null
meas tran m_late1 find v(vref) at=2.2u > /dev/null
meas tran m_late2 find v(vref) at=4.2u > /dev/null
meas tran m_late3 find v(vref) at=6.2u > /dev/null
meas tran m_late4 find v(vref) at=6.95u > /dev/null
if m_base < -1e29 | m_src < -1e29 | m_snk < -1e29 | m_peak1 < -1e29 | m_peak2 < -1e29
  set bad = 1
end
if m_peak3 < -1e29 | m_late1 < -1e29 | m_late2 < -1e29 | m_late3 < -1e29 | m_late4 < -1e29
  set bad = 1
end
* each step's largest excursion from the level it leaves, and its distance 200 ns later from the
* level it settles to
let p1 = abs(m_peak1 - m_base)
let p2 = abs(m_peak2 - m_src)
let p3 = abs(m_snk - m_peak3)
let peak = p1
if p2 > peak
  let peak = p2
end
if p3 > peak
  let peak = p3
end
let peak = 1000*peak
let r1 = abs(m_late1 - m_src)
let r2 = abs(m_late2 - m_snk)
let r3 = abs(m_late3 - m_late4)
let residual = r1
if r2 > residual
  let residual = r2
end
if r3 > residual
  let residual = r3
end
let residual = 1000*residual
let rstep = abs(m_snk - m_src)/100u
set step_peak = "$&peak"
set step_residual = "$&residual"
set step_rout = "$&rstep"

* output impedance of the buffer alone, with 50 uA drawn, none, and 50 uA pushed in
alter rload r = 1e12
alter istep pwl = [ 0 0 1 0 ]
alter iprobe ac = 1
set zlist = ( )
foreach load -50u 0 50u
  alter iprobe dc = $load
  ac dec 20 1k 20meg
  let m_z1k = -1e30
  let m_z1m = -1e30
  let m_z5m = -1e30
  let m_z20m = -1e30
  let m_zmax = -1e30
  meas ac m_z1k find vm(vref) at=1k > /dev/null
  meas ac m_z1m find vm(vref) at=1meg > /dev/null
  meas ac m_z5m find vm(vref) at=5meg > /dev/null
  meas ac m_z20m find vm(vref) at=20meg > /dev/null
  meas ac m_zmax max vm(vref) from=1k to=20.1meg > /dev/null
  if m_z1k < 0 | m_z1m < 0 | m_z5m < 0 | m_z20m < 0 | m_zmax < 0
    set bad = 1
  end
  set zlist = ( $zlist "$&m_z1k" "$&m_z1m" "$&m_z5m" "$&m_z20m" "$&m_zmax" )
end

if $bad = 0
  let z = vector(15)
  let index = 0
  foreach value $zlist
    let z[index] = $value
    let index = index + 1
  end
  let vref_v = $vref0
  let vref_push_pct_per_v = 100*($vref_high - $vref_low)/(0.1*$vref0)
  let zworst = vector(5)
  let point = 0
  while point < 5
    let zworst[point] = z[point]
    if z[point + 5] > zworst[point]
      let zworst[point] = z[point + 5]
    end
    if z[point + 10] > zworst[point]
      let zworst[point] = z[point + 10]
    end
    let point = point + 1
  end
  let vref_zout_1k_ohm = zworst[0]
  let vref_zout_1m_ohm = zworst[1]
  let vref_zout_5m_ohm = zworst[2]
  let vref_zout_20m_ohm = zworst[3]
  let vref_zout_max_ohm = zworst[4]
  echo "vref_v = $&vref_v"
  echo "vref_push_pct_per_v = $&vref_push_pct_per_v"
  echo "vref_zout_1k_ohm = $&vref_zout_1k_ohm"
  echo "vref_zout_1m_ohm = $&vref_zout_1m_ohm"
  echo "vref_zout_5m_ohm = $&vref_zout_5m_ohm"
  echo "vref_zout_20m_ohm = $&vref_zout_20m_ohm"
  echo "vref_zout_max_ohm = $&vref_zout_max_ohm"
  echo "vref_step_rout_ohm = $step_rout"
  echo "vref_step_peak_mv = $step_peak"
  echo "vref_step_residual_mv = $step_residual"
  echo "vref_noise_10k_nv = $noise0"
  echo "vref_noise_100k_nv = $noise1"
  echo "vref_noise_1m_nv = $noise2"
  echo "vref_noise_10m_nv = $noise3"
else
  echo "vref_buffer: a measurement failed"
end
.endc
.end
