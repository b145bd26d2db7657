# Crossing rows labelled with a commit they did not run

The first run of `make crossings` on the drawn ring labelled every row with the commit at its
start. Other work lands in the same tree, and a commit changed `benches/ring.sp` (the ring bench
now holds the foot through the operating point) about 13 minutes into the run, before the ring
runs began. A trial run of the old ring bench just before had read 70.2 % at ss, 1.71 V, -40 °C
with the passives high, and the record showed 73.1 % there under the older commit.

Each run now takes its own revision when it starts, as the last commit that changed what the
crossings simulate (the decks, the netlists, the layout, the configuration and the script), marked
+changes when those have local changes. A run whose revision differs at its end is listed as an
error, so the record fails rather than names the wrong sources. The record of that first run was
not kept. `make crossings` was run again with no change to the sources during it, and every figure
came out as in the first run.
