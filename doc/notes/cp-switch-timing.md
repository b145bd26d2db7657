# Pump switches at twelve times the current

## What happened

With the switches scaled for 186 µA and driven straight from the PFD, the pump delivered a net
−5.9 fC in each locked cycle at trim 13 (cp_charge at tt, vp = 0.9 V), 75 ps of phase at 78 µA.
Local drivers on the four lines then turned it into +5.8 fC.

## Cause

The switch gates were too much load for the PFD's output inverters, so the 190 ps reset pulse
arrived as a slow triangle and the PMOS switch to vp, which needs its gate near 0.5 V, barely
closed. With local drivers the pulse was whole, but upb comes one PFD inverter after up: the up
source's dummy switch opened about 100 ps before its vp switch closed, its source node charged up
by itself, and it dumped that charge into vp.

## Fix

Each side's vp switch is driven from up or dn and its dummy switch from the complement, each
through its own local drivers, so both vp switches close before their dummy switches open. The
net charge is 0.96 fC at tt and 1.26 fC at ss_hot with vp at vref, and 0.6 to 1.8 fC over
vref ± 0.16 V. Because the dummy follows vp, it no longer changes sign over vp as the first pump's
did.
