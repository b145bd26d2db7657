# Magic's extraction of the ring was too slow for the benches

Magic lists every finger of the drawn ring as its own device, so its netlist of the ring holds 107
transistors and 46 MIM units where the schematic has 26 transistors and 13 MIM instances. Every
deck with the ring paid for it. The ring bench at tt took 251 s of CPU on Magic's netlist against
about 60 s on the schematic, and the vco bench at tt 259 s against 154 s (one pair of runs side by
side, on a revision of the vco deck that counted 10 cycles a run). The loop and model benches run
the ring many times, and the CI job was already over its time.

`make layout` now merges the fingers (`layout/merge_fingers.py`). Devices of the same model, gate,
bulk, drain and source pair and size become one instance with `m`. Each finger's junction area and
perimeter are added to the terminal they sit on, whichever way Magic named drain and source, and
shared equally among the m copies. BSIM4's junction terms are linear in them, so the merged device
keeps the fingers' junction charge exactly. Series devices, devices on other nets and MIM units with
swapped plates stay apart, and every capacitor that Magic extracted is kept as it is. A line that
the script cannot read stops `make layout`.

The merged netlist gives the same ring. At tt the ring bench's 32 frequencies agree with those on
Magic's netlist within 0.001 % (band overlap 71.7018 against 71.7016 %), and the vco bench's within
0.003 %. The cost is back near the schematic's:

| bench at tt | Magic's netlist | merged | schematic |
|---|---|---|---|
| ring | 251 s | 75 s | about 60 s |
| vco, 10-cycle revision | 259 s | 151 s | 144 to 154 s |
| vco, committed deck | | 405 s | 407 s |

The merged and schematic runs of each row were made side by side on a loaded machine. The merged
vco bench took 368 s at ss_hot (schematic 364 s) and 544 s at ff_cold (536 s).

The benches found a second problem. The spur and noise benches take the ring's input diode and sink
by their schematic names (`xdiode`, `xsink`), and the spur bench expects the sink's drain on vgnd.
Magic numbers its devices and named the drain of some sink fingers vss. Each merged instance
therefore takes the name and drain of the one schematic device with the same terminals, size and
multiplier, which holds for all 39 instances of the ring.

Note that a merged instance draws one mismatch sample for its m copies, as the schematic's
instances with `m` always did, where Magic's fingers would draw one each.
