* bias noise: floor and DAC reference currents, and supply pushing of the floor (run from the project root: ngspice -b benches/char/bias_noise.sp)
.lib benches/char/corners.lib tt
.include spice/bias.spice
.options num_threads=1

vsup vdd 0 dc {vdd} ac 1
xb vdd 0 vdd cp dac ring vref bias

* pump and DAC reference diodes held where they sit
vcp cp 0 {vdd-0.75}
vdac dac 0 {vdd-0.8}

* ictl: the ring's input diode, with the DAC and V-to-I as an ideal 380 uA
vmring ring ictl 0
xdiode ictl ictl 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58 m=48
iother 0 ictl 380u

* vref into the V-to-I's resistors
rload vref vload 3.3k
vload vload 0 0.9

* noiseless transimpedances of 1 V/A, so the outputs read in A/rtHz
hring hring 0 vmring 1
hdac hdac 0 vdac 1

.control
set num_threads=1
let bad = 0
set bad = 0

* values cross analyses as shell variables, because each analysis opens its own plot
op
let r = 1e6*i(vmring)
let d = -1e6*i(vdac)
let s = v(vdd)
set ring_ua = "$&r"
set dac_ua = "$&d"
set supply = "$&s"

* supply pushing of the floor, 50 mV either side of the corner's supply
let vlow = s - 0.05
let vhigh = s + 0.05
set vlow = "$&vlow"
set vhigh = "$&vhigh"
alter vsup dc = $vlow
op
let r = 1e6*i(vmring)
set ring_low = "$&r"
alter vsup dc = $vhigh
op
let r = 1e6*i(vmring)
set ring_high = "$&r"
alter vsup dc = $supply

* noise at 10 kHz, 100 kHz, 1 MHz and 10 MHz
noise v(hring) vsup dec 1 10k 10meg
setplot previous
let n = 1e12*onoise_spectrum
if length(n) = 4
  let n0 = n[0]
  let n1 = n[1]
  let n2 = n[2]
  let n3 = n[3]
  set ring_n0 = "$&n0"
  set ring_n1 = "$&n1"
  set ring_n2 = "$&n2"
  set ring_n3 = "$&n3"
else
  set bad = 1
end
noise v(hdac) vsup dec 1 10k 10meg
setplot previous
let n = 1e12*onoise_spectrum
if length(n) = 4
  let n0 = n[0]
  let n1 = n[1]
  let n2 = n[2]
  let n3 = n[3]
  set dac_n0 = "$&n0"
  set dac_n1 = "$&n1"
  set dac_n2 = "$&n2"
  set dac_n3 = "$&n3"
else
  set bad = 1
end

if $bad = 0
  let ib_ring_push_pct_per_v = 100*($ring_high - $ring_low)/(0.1*$ring_ua)
  echo "ib_ring_ua = $ring_ua"
  echo "ib_dac_ua = $dac_ua"
  echo "ib_ring_push_pct_per_v = $&ib_ring_push_pct_per_v"
  echo "ib_ring_noise_10k_pa = $ring_n0"
  echo "ib_ring_noise_100k_pa = $ring_n1"
  echo "ib_ring_noise_1m_pa = $ring_n2"
  echo "ib_ring_noise_10m_pa = $ring_n3"
  echo "ib_dac_noise_10k_pa = $dac_n0"
  echo "ib_dac_noise_100k_pa = $dac_n1"
  echo "ib_dac_noise_1m_pa = $dac_n2"
  echo "ib_dac_noise_10m_pa = $dac_n3"
else
  echo "bias_noise: a noise sweep did not give its four points"
end
.endc
.end
