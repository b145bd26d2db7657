* Purtick ring bench circuit: the ring at the ends of the loop's control current, with its drivers and loads

.options num_threads=1
.param supply={vdd}

* ends of the loop's control current
* Measured with benches/char/ring_range.sp into the ring's input diode (uA), before the control
* node was scaled up by 12 for the diode of 48 fingers:
*   corner    floor   floor+vtoi idle   +dac full scale
*   tt        49.27   71.96             92.21
*   ss_hot    49.99   68.00             88.62
*   ff_cold   50.95   79.41            100.35
* The deck can't tell the corners apart, so it takes the narrowest range that every corner
* covers, the highest floor and the lowest top, both times 12. A wider range only raises the overlap.
.param i_floor=612u
.param i_top=1063u

Vdd vdd 0 {supply}
Vss vss 0 0

* logic-side levels
* The logic presents every bit inverted, so each source is high for a bit at 0.
Ven_n en_n 0 0
Vband3_n band3_n 0 0
Vband2_n band2_n 0 0
Vband1_n band1_n 0 0
Vband0_n band0_n 0 0

* inverting driver as at the top level
.subckt driver vdd vss in_n out
XP out in_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XN out in_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
Cw_out out vss 2f
.ends driver

Xd_en vdd vss en_n en driver
Xd_band3 vdd vss band3_n band3 driver
Xd_band2 vdd vss band2_n band2 driver
Xd_band1 vdd vss band1_n band1 driver
Xd_band0 vdd vss band0_n band0 driver

* control current, the floor and the push above it that the loop can add
Ifloor vdd ictl {i_floor}
Ipush vdd ictl {i_top - i_floor}

Xring vdd vss ictl band3 band2 band1 band0 en vco ring

* vco load
* One inverter with the summed clock gates of its receivers, all at L = 0.15: divider first cell
* and three retiming flip-flops (7.56 um of NMOS, 7.14 um of PMOS), tap first stage (1.68, 1.26) and
* outbuf input (0.84, 0.84).
Xload_p vco_load vco vdd vdd sky130_fd_pr__pfet_01v8 w=9.24 l=0.15 as=2.68 ad=2.68 ps=19.06 pd=19.06
Xload_n vco_load vco vss vss sky130_fd_pr__nfet_01v8 w=10.08 l=0.15 as=2.92 ad=2.92 ps=20.74 pd=20.74

* top-level wire loads
Cw_vco vco vss 12f
Cw_ictl ictl vss 6f
Cw_en en vss 8f
Cw_vco_load vco_load vss 1f

* ring start
* The ring nodes are held only while the operating point is found, so every run starts at once.
.ic v(xring.n1)=0 v(xring.n2)={supply} v(xring.n3)=0

* The foot is held too, at the level measured in the band above at the same current, and let go
* 1 ps into the run. Released from 0 V, vgnd jumps by half a volt and kicks ictl through the
* sink, and the count then read fast while ictl recovered.
Vfoot_hold foot_hold 0 0.5
Vfoot_release foot_release 0 pwl(0 1 1p 0)
Sfoot xring.vgnd foot_hold foot_release 0 foot_switch
.model foot_switch sw(vt=0.5 vh=0 ron=10 roff=1e15)
