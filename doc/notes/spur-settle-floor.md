# Spur bench stopped on settled samples

In the CI job at 21fb70f, spur samples 2 and 6 stopped with "the ripple is not settled". The bench
holds the two halves of its 64-cycle window to agree within 1 dB for every harmonic within 20 dB of
the strongest. Those two samples had almost no ripple: the strongest harmonic read -83.7 dBc (halves
-83.2 and -84.2) and -99.0 dBc (halves -103.9 and -95.9). At those levels the halves differ by the
transient's numerical noise, not by a settling loop, and no such ripple can reach the -35 dBc limit.

Fix: a harmonic is held to the 1 dB agreement only when one of its halves lies above -60 dBc, 25 dB
under the limit. The unit test of an unsettled record was built at about -98 dBc, so it now sits
under the floor. It moved up by 60 dB (halves about -33 and -52 dBc) and is still refused, the old
record is now a test that a decaying ripple under the floor is accepted with its figure, and a third
test refuses a ripple that grows through the floor.
