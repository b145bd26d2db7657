* dac code toggling at the reference rate: mean current against the static codes (run from the project root: ngspice -b benches/char/dac_dyn.sp)
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/bias.spice
.include spice/dac.spice
.param vdd=1.8
.temp 27
.options num_threads=1 method=trap

vsup vdd 0 {vdd}
xb vdd 0 vdd cp ibd ring vref bias
vcp cp 0 1
vring ring 0 0.8
xbl vdd 0 vdd cpl ibdl ringl vrefl bias
vcpl cpl 0 1
vringl ringl 0 0.8

* drivers: inverters fed by pulses with 80 ps edges, the code changes every 20 ns
* phase a drives the bits that are set in the first code, phase b the others
va pa 0 pulse(0 {vdd} 20n 80p 80p 19.92n 40n)
vb pb 0 pulse({vdd} 0 20n 80p 80p 19.92n 40n)
vzero zero 0 0
.subckt drv in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.49 ad=0.49 ps=3.7 pd=3.7
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
.ends drv

* carry: 512 from 20 ns to 40 ns, then 511, and so on
xd9 pb c9 vdd 0 drv
xd8 pa c8 vdd 0 drv
xd7 pa c7 vdd 0 drv
xd6 pa c6 vdd 0 drv
xd5 pa c5 vdd 0 drv
xd4 pa c4 vdd 0 drv
xd3 pa c3 vdd 0 drv
xd2 pa c2 vdd 0 drv
xd1 pa c1 vdd 0 drv
xd0 pa c0 vdd 0 drv
vmc outc ictlc 0
xdc vdd 0 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 ibd outc dac
iotherc 0 ictlc 0.7m
xringc ictlc ictlc 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58 m=48
Cw_ictlc ictlc 0 20f

* LSB: 513 from 20 ns to 40 ns, then 512, and so on
xe9 zero e9 vdd 0 drv
xe0 pb e0 vdd 0 drv
xe8 vdd e8 vdd 0 drv
vml outl ictll 0
xdl vdd 0 e9 e8 e8 e8 e8 e8 e8 e8 e8 e0 ibdl outl dac
iotherl 0 ictll 0.7m
xringl ictll ictll 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58 m=48
Cw_ictll ictll 0 20f

.control
set num_threads=1
tran 20p 600n
let bad = 0
let nf = -1e30
* static levels: the last 4 ns of a code; the mean over 14 whole periods
let m_c511 = nf
meas tran m_c511 avg i(vmc) from=576n to=579.9n > /dev/null
let m_c512 = nf
meas tran m_c512 avg i(vmc) from=596n to=599.9n > /dev/null
let m_cavg = nf
meas tran m_cavg avg i(vmc) from=40n to=600n > /dev/null
let m_l512 = nf
meas tran m_l512 avg i(vml) from=576n to=579.9n > /dev/null
let m_l513 = nf
meas tran m_l513 avg i(vml) from=596n to=599.9n > /dev/null
let m_lavg = nf
meas tran m_lavg avg i(vml) from=40n to=600n > /dev/null

if m_c511 = nf
  let bad = bad + 1
end
if m_c512 = nf
  let bad = bad + 1
end
if m_cavg = nf
  let bad = bad + 1
end
if m_l512 = nf
  let bad = bad + 1
end
if m_l513 = nf
  let bad = bad + 1
end
if m_lavg = nf
  let bad = bad + 1
end

if bad = 0
  let lsb = m_l513 - m_l512
  * settling of the last 511 to 512 step (edge at 580 ns): last time outside 0.5 LSB of the level
  * Trapezoidal integration rings from point to point on the ammeter's current, so the settling
  * is read on the mean of neighbouring points.
  let points = length(time)
  let i_pair = (i(vmc)[1,points - 1] + i(vmc)[0,points - 2])/2
  let t_pair = time[1,points - 1]
  let outside = (t_pair gt 580n) * (abs(i_pair - m_c512) gt 0.5*lsb)
  let dac_settle_ns = (vecmax(outside*t_pair) - 580n)*1e9
  if dac_settle_ns lt 0
    let dac_settle_ns = 0
  end
  let dac_carry_mean_err_lsb = abs(m_cavg - (m_c511 + m_c512)/2)/lsb
  let dac_carry_static_step_lsb = (m_c512 - m_c511)/lsb
  let dac_lsb_mean_err_lsb = abs(m_lavg - (m_l512 + m_l513)/2)/lsb
  let dac_step_na = lsb*1e9
  echo "dac_step_na = $&dac_step_na"
  echo "dac_carry_mean_err_lsb = $&dac_carry_mean_err_lsb"
  echo "dac_carry_static_step_lsb = $&dac_carry_static_step_lsb"
  echo "dac_lsb_mean_err_lsb = $&dac_lsb_mean_err_lsb"
  echo "dac_settle_ns = $&dac_settle_ns"
else
  echo "dac_dyn: $&bad measurements failed"
end
.endc
.end
