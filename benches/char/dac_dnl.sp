* dac transfer, LSB, full scale, DNL and INL (run from the project root: ngspice -b benches/char/dac_dnl.sp)
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/bias.spice
.include spice/dac.spice
.param vdd=1.8
.temp 27
* A step of one LSB is 0.1 % of the full scale, the size of the default reltol, so a sweep
* point may stop a whole LSB short of its solution; 1e-6 resolves 0.01 LSB.
.options num_threads=1 reltol=1e-6

vsup vdd 0 {vdd}
xb vdd 0 vdd cp ibd ring vref bias
vcp cp 0 1
vring ring 0 0.8

* code from a swept count, each bit through 1 kohm
vcount count 0 0
.func bit(n) {vdd*(floor(v(count)/2**n + 1e-6) - 2*floor(v(count)/2**(n+1) + 1e-6))}
b9 c9 0 v=bit(9)
b8 c8 0 v=bit(8)
b7 c7 0 v=bit(7)
b6 c6 0 v=bit(6)
b5 c5 0 v=bit(5)
b4 c4 0 v=bit(4)
b3 c3 0 v=bit(3)
b2 c2 0 v=bit(2)
b1 c1 0 v=bit(1)
b0 c0 0 v=bit(0)
r9 c9 code9 1k
r8 c8 code8 1k
r7 c7 code7 1k
r6 c6 code6 1k
r5 c5 code5 1k
r4 c4 code4 1k
r3 c3 code3 1k
r2 c2 code2 1k
r1 c1 code1 1k
r0 c0 code0 1k

vmout out ictl 0
xd vdd 0 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 ibd out dac

* ictl stand-in: the ring's input diode (48 fingers of 8/4) with 0.7 mA from the floor and vtoi
iother 0 ictl 0.7m
xring ictl ictl 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58 m=48
Cw_ictl ictl 0 20f

* copy with ictl held 0.71 V below vdd, the least headroom the ring allows
xbh vdd 0 vdd cph ibdh ringh vrefh bias
vcph cph 0 1
vringh ringh 0 0.8
vmh outh ictlh 0
vh ictlh 0 {vdd-0.71}
xdh vdd 0 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 ibdh outh dac

.control
set num_threads=1
dc vcount 0 1023 1
let bad = 0
let nf = -1e30
let iout = i(vmout)
let ih = i(vmh)
let n = length(iout)
if n = 1024
  let lsb = (iout[1023] - iout[0])/1023
  let step = iout[1,1023] - iout[0,1022]
  let dnl = step/lsb - 1
  let code = vector(1024)
  let inl = (iout - iout[0])/lsb - code
  let dnlmax = vecmax(abs(dnl))
  let inlmax = vecmax(abs(inl))
  let stepmin = vecmin(step)
  let lsbh = (ih[1023] - ih[0])/1023
  let steph = ih[1,1023] - ih[0,1022]
  let dnlh = vecmax(abs(steph/lsbh - 1))
  let hdev = vecmax(abs(ih - iout))/lsb
  let dac_lsb_na = lsb*1e9
  let dac_full_scale_ua = iout[1023]*1e6
  let dac_zero_na = abs(iout[0])*1e9
  let dac_dnl_lsb = dnlmax
  let dac_inl_lsb = inlmax
  let dac_min_step_lsb = stepmin/lsb
  let dac_dnl_headroom_lsb = dnlh
  let dac_headroom_shift_lsb = hdev
  let ictl_max_v = vecmax(v(ictl))
  echo "dac_lsb_na = $&dac_lsb_na"
  echo "dac_full_scale_ua = $&dac_full_scale_ua"
  echo "dac_zero_na = $&dac_zero_na"
  echo "dac_dnl_lsb = $&dac_dnl_lsb"
  echo "dac_inl_lsb = $&dac_inl_lsb"
  echo "dac_min_step_lsb = $&dac_min_step_lsb"
  echo "dac_dnl_headroom_lsb = $&dac_dnl_headroom_lsb"
  echo "dac_headroom_shift_lsb = $&dac_headroom_shift_lsb"
  echo "ictl_max_v = $&ictl_max_v"
else
  echo "dac_dnl: sweep incomplete"
end
.endc
.end
