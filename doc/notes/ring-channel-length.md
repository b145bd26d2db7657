# Ring stages at 0.3 um were too slow

The first ring had its inverters at twice the minimum length (L = 0.3 um). With no starving and no
band bank at all, the bare three-stage ring reached only 1.55 GHz at ss_hot (ss, 1.71 V, 125 C),
below the 1.6 GHz that the schematic needs with the bank off and the DAC at full scale.

The cause is the kit's reverse short-channel effect. At 1 uA/um a pfet_01v8 needs 0.97 V of Vsg at
L = 0.3 um against 0.72 V at L = 0.15 um (tt, 27 C). The same bare ring ran at 2.0 GHz with
L = 0.25 um, 2.7 GHz with 0.2 um and 4.1 GHz with 0.15 um at ss_hot.

Fix: the stages are at minimum length. The ring is fed from its foot by a long sink (L = 1 um), which
sets the current and so carries the flicker noise that reaches the frequency. At L = 0.2 um the ring
still left the sink too little headroom at ss_hot, so the tuning range per band fell by half.
