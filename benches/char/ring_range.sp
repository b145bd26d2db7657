* ring control-current range from bias, dac and vtoi (run from the project root: ngspice -b benches/char/ring_range.sp)
* One corner a run: name it on the .lib line (tt, ss_hot or ff_cold).
.lib benches/char/corners.lib tt
.include spice/bias.spice
.include spice/dac.spice
.include spice/vtoi.spice
.options num_threads=1

vsup vdd 0 {vdd}
ven en 0 {vdd}
vzero zero 0 0
vfull full 0 {vdd}

* Three copies, each loaded by a copy of the ring's input diode through an ammeter:
* the floor alone, the floor with V-to-I idle (vp at vref) and the DAC at 0, and the top of the
* loop's range with the DAC at 1023.

* floor alone, V-to-I into a diode of its own
xbf vdd 0 en cpf dacf ictlf vreff bias
xcpf cpf cpf vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 m=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdf vdd 0 zero zero zero zero zero zero zero zero zero zero dacf ictlf dac
xvf vdd 0 vpf vreff ictlvf vtoi
xloadvf ictlvf ictlvf 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 m=4 as=2.32 ad=2.32 ps=16.58 pd=16.58
vmf ictlf loadf 0
xloadf loadf loadf 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 m=4 as=2.32 ad=2.32 ps=16.58 pd=16.58

* floor and V-to-I idle, DAC at 0
xbi vdd 0 en cpi daci ictli vrefi bias
xcpi cpi cpi vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 m=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdi vdd 0 zero zero zero zero zero zero zero zero zero zero daci ictli dac
xvi vdd 0 vpi vrefi ictli vtoi
vmi ictli loadi 0
xloadi loadi loadi 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 m=4 as=2.32 ad=2.32 ps=16.58 pd=16.58

* floor, V-to-I idle and DAC at 1023
xbt vdd 0 en cpt dact ictlt vreft bias
xcpt cpt cpt vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 m=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdt vdd 0 full full full full full full full full full full dact ictlt dac
xvt vdd 0 vpt vreft ictlt vtoi
vmt ictlt loadt 0
xloadt loadt loadt 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 m=4 as=2.32 ad=2.32 ps=16.58 pd=16.58

.control
set num_threads=1
op
let floor_ua = i(vmf)*1e6
let idle_ua = i(vmi)*1e6
let top_ua = i(vmt)*1e6
let vtoi_idle_ua = idle_ua - floor_ua
let dac_full_scale_ua = top_ua - idle_ua
let ictl_floor_v = v(ictlf)
let ictl_top_v = v(ictlt)
echo "ring_floor_ua = $&floor_ua"
echo "ring_idle_ua = $&idle_ua"
echo "ring_top_ua = $&top_ua"
echo "vtoi_idle_ua = $&vtoi_idle_ua"
echo "dac_full_scale_ua = $&dac_full_scale_ua"
echo "ictl_floor_v = $&ictl_floor_v"
echo "ictl_top_v = $&ictl_top_v"
.endc
.end
