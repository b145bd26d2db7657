# Run time of the flow

The flow bench must fit 40 CPU minutes (15 wall) in CI. At 5114111 it took 32.6 minutes of wall
time and 75.8 CPU minutes, two thirds of it in pin access and detailed routing. Pin access ran at
global routing, again at detailed routing and a third time after the antenna repair, and detailed
routing began with about 3,550 violations and took eight iterations. Every run below went through
`signoff sim ... flow` on four threads unless it says otherwise. CPU minutes are the bench's own
count of its children, so they move with the machine's load (its load average is given).

## Attempts

| run | change | wall (min) | CPU (min) | setup (ns) | hold (ns) | routing, antenna |
|---|---|---|---|---|---|---|
| 5114111 | the committed settings, three threads | 32.6 | 75.8 | 0.0075 (slow only) | 0.102 (fast only) | 0, 0 |
| 1 | four threads, layer adjustment 0.4 from the floorplan on, `-no_pin_access` | stopped | about 45 | −0.15 after global routing | | crashed |
| 2 | adjustment at global routing only (met1 0.8, the rest 0.4), antenna margin 20 %, reroute hook, `SETUP_SLACK_MARGIN` 0.05, with the tracking-gear bit (b127117) | 39.7 | 78.5 (load 12) | 0.072 | −0.357 (slow) | 0, 0 |
| 3 | flat synthesis with prefix adders, div pins on one edge, coarser div_clk clusters | stopped | about 15 | +0.051 after the tree | | GRT-0183 |
| 4 | met1 0.7, a site of padding beside every cell, antenna margin 50 % with jumpers in place of the flow's repair | 13.9 | 35.5 (load 3 to 18) | 0.1724 (slow) | 0.0901 (fast) | 0, 0 |

Run 1 stopped when detailed routing reran without pin access after the antenna repair (see *Detailed
routing crashed on the antenna diodes*). Its first detailed route took 20.6 CPU minutes over six
iterations from 3,148 violations, and the wider placement that its adjustment gave the placer left
`pfd_en` 0.15 ns late. Run 2's hold figure was read without parasitics on a fifth of the nets
(see *Final extraction without parasitics on a fifth of the nets*), and its detailed routing took
46 CPU minutes under a load of 12, 11 of them in a second pin access for three diodes. Run 3
stopped in global routing's repair, whose incremental routing failed on a clock net at met1 0.8.

Run 4 is the committed configuration. It is the first full run on a tree with the tracking-gear
bit through the crossing. Setup and hold are met at both corners (slow: setup 0.1724, hold 0.2505;
fast: setup 1.9119, hold 0.0901 ns) and the extraction annotated every driver that has a load.

| step | wall (min) | CPU (min) |
|---|---|---|
| synthesis | 0.6 | 0.6 |
| floorplan | 0.3 | 0.3 |
| placement | 1.2 | 1.9 |
| clock tree | 0.4 | 0.5 |
| global routing, pin access included | 1.6 | 4.6 |
| detailed routing, antenna reroute included | 8.2 | 25.8 |
| fill, extraction and reports | 1.2 | 1.3 |

Detailed routing began with 1,855 violations and reached none at its eighth iteration (16.4 CPU
minutes, 3.9 of them in the last iteration for three violations). Pin access at global routing took
2.8 CPU minutes. Three nets then needed a diode, and the reroute with its own pin access took
another 8 CPU minutes. In the trials such nets were long met2 and met3 runs 6 to 55 % over the
side-area ratio of 400, although global routing had estimated them far below it.

## Trials outside the bench

These ran the flow's steps on copies of the work folder, from the same tree. The first four
rerouted run 1's placement, the others are flat runs of run 4's synthesis.

| trial | first violations of detailed routing | note |
|---|---|---|
| adjustment 0.4 on every layer | 3,057 | as in run 1 |
| met1 0.8, the rest 0.4 | 1,964 | |
| met1 0.9, met2 0.6, the rest 0.4 | 2,006 | more violations on met4 and met5 |
| met1 0.8, the rest 0.2 | 2,045 | |
| met1 0.7, no padding | 2,757 | pin access 8.6 CPU minutes, detailed routing 20 |
| met1 0.7, padding | 1,855 to 1,898 | pin access 2.8 to 3.6 CPU minutes |
| stock adjustment, padding | 3,281 | 1,315 after three iterations |

Pin access cost the same 7 to 7.5 CPU minutes on one thread and on four. Without the pin
constraint the div_clk tree left `pfd_en` 0.13 to 0.25 ns late after the tree.

## Still open

CI's load raised the committed settings' 75.8 CPU minutes to 86, and a similar rise would take
run 4 to about 40. Most of what is left is detailed routing's first four iterations (12 CPU
minutes) and the antenna reroute (8). The logic holds 967 flops. Some are copies that the RTL could
drop: the settings crossing keeps a 68-bit hold register beside the sequencer's own registers, N
is held in `seq.n_ratio` as well as in `seq.n_int` and `seq.frac`, the feed-forward is held in
`trim` and again in `seq`, and `bandsearch.search_distance` keeps 32 bits of a distance between
integer counts.
