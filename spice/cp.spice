* Purtick proportional charge pump
* I_p = trim * 6 uA, steered between vp and a dummy node so that the sources never switch off

.subckt cp vdd vss up upb dn dnb vp ib_cp trim4 trim3 trim2 trim1 trim0

* reference: the bias sinks 10 uA from this diode, 20 units of 0.5 uA
Xref ib_cp ib_cp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 m=20 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ L = 2 um for matching and output resistance

* binary trim legs of 0.5 uA units, summed into the NMOS diode
Xleg4 leg4 ib_cp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 m=16 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xleg3 leg3 ib_cp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 m=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xleg2 leg2 ib_cp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 m=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xleg1 leg1 ib_cp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 m=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xleg0 leg0 ib_cp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 m=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xsel4 leg4 trim4 vbn vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ carries 8 uA, the rest at most 4 uA
Xsel3 leg3 trim3 vbn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
Xsel2 leg2 trim2 vbn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
Xsel1 leg1 trim1 vbn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
Xsel0 leg0 trim0 vbn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* mirrors of gain 12 to the down source and, through a PMOS diode, to the up source
* The lvt diode's Vsg (0.75 V) is close to the up source's drain headroom, and L = 4 um on both
* sides makes the rest of the drain mismatch (Xncopy at 1.04 V against 0.68 V on Xnd) cost little.
Xnd vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=4 m=4 as=1.74 ad=1.74 ps=12.58 pd=12.58
Xncopy vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=4 m=4 as=1.74 ad=1.74 ps=12.58 pd=12.58
Xpd vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 m=4 as=2.32 ad=2.32 ps=16.58 pd=16.58
Xpup src_up vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 m=48 as=2.32 ad=2.32 ps=16.58 pd=16.58
Xndn src_dn vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=4 m=48 as=1.74 ad=1.74 ps=12.58 pd=12.58

* local drivers for the switch gates
* Switches for 186 uA are too much load for the PFD's own outputs. Each
* side's switch to vp is driven from up or dn and its switch to the dummy from the complement,
* which comes one PFD inverter later. The vp switch then closes before the dummy switch opens,
* so a source never floats into vp. The up lines need three inverters for their polarity.
Xbu1n upi up vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
Xbu1p upi up vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
Xbu2n upii upi vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
Xbu2p upii upi vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
Xbu3n gupb upii vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1
Xbu3p gupb upii vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 as=0.7308 ad=0.7308 ps=5.62 pd=5.62
Xbub1n upbi upb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
Xbub1p upbi upb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
Xbub2n upbii upbi vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
Xbub2p upbii upbi vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
Xbub3n gup upbii vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1
Xbub3p gup upbii vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 as=0.7308 ad=0.7308 ps=5.62 pd=5.62
Xbd1n dni dn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
Xbd1p dni dn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
Xbd2n gdn dni vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1
Xbd2p gdn dni vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 as=0.7308 ad=0.7308 ps=5.62 pd=5.62
Xbdb1n dnbi dnb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
Xbdb1p dnbi dnb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
Xbdb2n gdnb dnbi vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1
Xbdb2p gdnb dnbi vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 as=0.7308 ad=0.7308 ps=5.62 pd=5.62

* steering switches, 0.2 V across the up switch at 186 uA
Xswu vp gupb src_up vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 as=1.45 ad=1.45 ps=10.58 pd=10.58 m=2
Xswub dummy gup src_up vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 as=1.45 ad=1.45 ps=10.58 pd=10.58 m=2
Xswd vp gdn src_dn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 as=1.45 ad=1.45 ps=10.58 pd=10.58
Xswdb dummy gdnb src_dn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 as=1.45 ad=1.45 ps=10.58 pd=10.58

* dummy node held at vp by a unity-gain follower
* Idle, it takes only the up/dn mismatch, so 80 uA of tail is ample.
Xfleg fbias ib_cp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 m=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xfd fbias fbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xft ftail fbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=8
Xf1 fm vp ftail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 m=4
Xf2 dummy dummy ftail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 m=4
Xf3 fm fm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 m=4
Xf4 dummy fm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 m=4
Xcdummy dummy vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 m=4 mult=4

* planned wire
Cw_vbn vbn vss 5f
Cw_vbp vbp vss 5f
Cw_src_up src_up vss 3f
Cw_src_dn src_dn vss 3f
Cw_dummy dummy vss 5f
Cw_gup gup vss 3f
Cw_gupb gupb vss 3f
Cw_gdn gdn vss 3f
Cw_gdnb gdnb vss 3f
Cw_upi upi vss 1f
Cw_upii upii vss 1f
Cw_upbi upbi vss 1f
Cw_upbii upbii vss 1f
Cw_dni dni vss 1f
Cw_dnbi dnbi vss 1f
Cw_fbias fbias vss 2f
Cw_ftail ftail vss 1f
Cw_fm fm vss 1f
Cw_leg4 leg4 vss 1f
Cw_leg3 leg3 vss 1f
Cw_leg2 leg2 vss 1f
Cw_leg1 leg1 vss 1f
Cw_leg0 leg0 vss 1f
.ends cp
