* Purtick ring with its band drivers and the vco load, as one copy for the noise decks

.subckt ring_core vdd vss ictl band_n3 band_n2 band_n1 band_n0 en vco
Xd_band3 vdd vss band_n3 band3 logic_driver
Xd_band2 vdd vss band_n2 band2 logic_driver
Xd_band1 vdd vss band_n1 band1 logic_driver
Xd_band0 vdd vss band_n0 band0 logic_driver
Xring vdd vss ictl band3 band2 band1 band0 en vco ring
Cw_ictl ictl vss 6f

* input of the divider's first cell, the tap and the output buffer
Xload_p vco_load vco vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
Xload_n vco_load vco vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
Cw_vco vco vss 12f
.ends ring_core

* The same copy without the band drivers, which sit idle. The impulse-sensitivity deck drives
* the band pins straight from its levels, as the frozen deck does, and saves about a fifth of its
* transistors.
.subckt ring_copy vdd vss ictl band3 band2 band1 band0 en vco
Xring vdd vss ictl band3 band2 band1 band0 en vco ring
Cw_ictl ictl vss 6f

* input of the divider's first cell, the tap and the output buffer
Xload_p vco_load vco vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
Xload_n vco_load vco vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
Cw_vco vco vss 12f
.ends ring_copy
