* Purtick control-node noise: bias, DAC, V-to-I and pump into the ring's input at each lock point

.include ${header}
.include ${netlist}
.include ${analog}
.options num_threads=1 rshunt=1e12

Vsupply vdd 0 dc ${vdd} ac 1

* logic-side levels of the first point, each bit inverted as the logic presents it
* en_n low enables the IP, pfd_en_n high keeps the PFD off, so the pump idles and vp rests at vref.
${levels}

* reference and feedback held low
Vref_clk ref_clk 0 0
Vdiv_clk div_clk 0 0

Xictl vdd 0
+ code_n9 code_n8 code_n7 code_n6 code_n5 code_n4 code_n3 code_n2 code_n1 code_n0
+ en_n vp ib_cp en ictl_source purtick_ictl
Xdetectors vdd 0 ref_clk div_clk
+ trim_n4 trim_n3 trim_n2 trim_n1 trim_n0 pfd_en_n
+ vp ib_cp late purtick_detectors

* the ring's input behind an ammeter and a 1 ohm sense resistor
* The ring is stopped so that its operating point is defined. Its input diode alone then sets
* V(ictl), as it does in the running ring.
Vsense ictl_source ictl_sense 0
Rsense ictl_sense ictl 1
Xring vdd 0 ictl band3 band2 band1 band0 ring_en vco ring
Vring_en ring_en 0 0

* top-level wire loads
Cw_ictl ictl 0 6f
Cw_en en 0 8f
Cw_vp vp 0 3f
Cw_ib_cp ib_cp 0 4f

.control
set num_threads=1
${points}

* the last point's operating point, the record the runner reads
op
wrdata ${title}.dat ${operating_point}
quit
.endc
.end
