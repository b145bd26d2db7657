# Whole-loop operating point stalled on the divider's dynamic nodes

At the operating point the ring sits at its metastable point with vco high, so nothing clocks the
divider, the tap, the PFD or the bang-bang latch. Many of their nodes are then driven by no device
that conducts (the precharge node of every TSPC flip-flop, the series node h of each 2/3 cell's NOR,
the ratio latches r1 to r4 and the undecided side of the StrongARM latch), and only leakage, gmin
and the shunt hold them. At ff_cold an off minimum NMOS conducts about 0.6 fS and an off PMOS about
0.3 pS, below the 1 pS that gmin and the old 1 TΩ `rshunt` give each node. The matrix rows of those
nodes are then so weak that Newton moves them by volts and they never meet the convergence test.
Dynamic gmin stepping got stuck just above 1 pS at every corner, and whether true gmin stepping then
finished depended on nothing but the node order. With the blocks grouped as first written it failed
at ff_cold, and ngspice's transient operating point was still running after 25 minutes. The same
devices regrouped into `purtick_ictl` and `purtick_detectors` solved in 8 s.

We now put 100 GΩ on every node (`rshunt=1e11`, 10 pS), which gives those nodes a definite DC value.
Plain dynamic gmin stepping then finds the point in 1 to 3 s at ff_cold, 1 to 2 s at tt and 6 to 14
s at ss_hot, over 14 node orders and every band and trim code we tried. The shunt moves the ring
frequency by about 10 ppm and K_dac by nothing we can measure (tt open run against `rshunt=1e12`).
The bias filter node moves less than 40 µV over the first 60 ns, and the ring has full swing from
its first edge, about 3 ns in. A 10 GΩ shunt converges as well but moves the ring current by some 50
ppm. The DC values of the dynamic nodes mean nothing, which is fine because the first vco edges set
every flip-flop.

The shunt alone did not hold. After the bias's bypass changed, the ff_cold confirm deck of the CI
job, at a lock point a code or so from the earlier ones, failed dynamic and true gmin stepping and
source stepping again, and its transient operating point had run 42 CPU minutes when the job was
stopped. The same deck with the earlier bias failed the same way, so the lock point and not the
bias decided it. With `gmin=1e-15` beside the shunt, true gmin stepping found that point and every
other whole-deck and open-count operating point of the job (13 decks over the three corners), and
vref moved by at most 46 µV from the points that had solved without it. A 1 TΩ shunt instead
failed at the ss_hot confirm deck and moved vref by 8 mV at tt.

Fix: the loop bench's decks that start from their operating point take `rshunt=1e11 gmin=1e-15`.
