* Behavioural ring for the loop bench's settling run: a bench fixture, never part of the IP

* The control node keeps the ring's own input devices, so the V-to-I, the DAC and the pump's
* ripple see the real diode and the sink's gate. d_osc reads the diode's channel current, which
* the sink mirrors into the stages, as a voltage of sense_gain V/A through the tuning curve fitted
* at this corner (model ring_curve, written by the bench). The current that charges the gates is
* left out, as it is in the ring. The edges are events, so no analog step follows the ring's cycles.
.subckt ring_events vdd vss ictl osc sense_gain=1e4 vgnd_level=0.5
Vsense ictl diode_drain 0
xdiode diode_drain ictl vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 m=48 as=2.32 ad=2.32 ps=16.58 pd=16.58
xsink vgnd ictl vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 m=34 as=2.32 ad=2.32 ps=16.58 pd=16.58
* the stages hold the sink's drain near this level, which only sets its Miller capacitance
Vgnd vgnd vss {vgnd_level}
Cw_ictl ictl vss 2f
Hsense sense vss Vsense {sense_gain}
Aosc sense osc ring_curve
.ends ring_events
