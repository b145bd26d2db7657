# Purtick logic

The logic calibrates the ring, closes the loop and watches it. Everything except the integral path
and the modulator runs on ref_clk (50 MHz). `integ` and `mash111` run on div_clk, and the monitor's
counter runs on tap_clk. The single top is `purtick_logic` in `rtl/purtick_logic.sv`.

| module | clock | function |
|---|---|---|
| `seq` | ref_clk | start-up, band search and trim in turn, closure, retrim on a change of N, relock, error state |
| `bandsearch` | ref_clk | binary search of the band at DAC 512, then one count of the neighbour across the target |
| `trim` | ref_clk | two counts at codes 256 and 768, then cp_trim, k_I, the preset and the feed-forward by a sequential divider (`divide`) |
| `lockdet` | div_clk, ref_clk | markers every 64 div edges, slip and run-length checks, div_clk timeout |
| `monitor` | tap_clk, ref_clk | tap counts over a gate of G reference cycles, sticky window flag, tap_clk timeout |
| `regs` | ref_clk | APB3 slave with no wait states |
| `handshake` | ref_clk to div_clk | hold register and toggle handshake for every setting of the div_clk domain |
| `sync`, `reset_sync` | any | two-flop synchroniser for single bits, reset with asynchronous assertion and synchronous release |
| `integ`, `mash111` | div_clk | integral path and modulator, the same modules as in the transistor loop's co-simulation; `integ` registers `late` and takes its sigma-delta carry from the registered accumulator, so a decision reaches the DAC three updates after its edge, and `mash111` is pipelined, so its sequence follows a new F two updates later |

## Sequence

After reset the sequencer turns on the bias, waits 1,536 reference cycles (30.7 µs), turns on the
ring in band 8 with the DAC at 512 and the loop open, and waits 32 more cycles. The wait covers the
bias's start-up, because band search and trim count against the control current and the trim sets
cp_trim from what they count. The bias's filter bypass opens 7.4 to 17.5 µs after its enable over
the corners and the crossings of the ranges, the latest at ss_hot, and the sources at the control
node are within 0.1 % of their settled current by then. Band search and trim follow. The
preset is then sent with the loop still open, and `closed` follows in a second transfer, because
`integ` loads its preset only while open. pfd_en is low through band search and trim and rises at
the div_clk update that closes `integ`. From there `integ` runs at acquisition gain until `late`
first reverses after 64 updates, and lock follows from the lock detector.

| state | STATUS.state | outputs and action |
|---|---|---|
| OFF | 0 | CONTROL.enable low: bias, ring and pfd off |
| BIAS | 1 | bias_en, 1,536 cycles |
| RING | 2 | ring_en in band 8 at DAC 512, 32 cycles |
| BAND | 3 | loop open at DAC 512, band search |
| TRIM | 4 | two counts, arithmetic, and one retry in the neighbour band |
| CLOSE | 5 | preset sent, then `closed` |
| CLOSED | 6 | lock detector enabled, periodic monitor counts |
| RETRIM | 7 | new cp_trim, k_I and feed-forward for a new N |
| ERROR | 8 | cal_error high, loop open, lock never raised; left by CONTROL.start or enable |

N_INT and FRAC are buffered in `regs`, and each write of CONTROL loads both into the ratio in force
with that write's frac_mode. With the loop closed, a write of CONTROL that changes N or the mode
starts a retrim from the stored ΔC. The retrim waits for the second DAC code read back since the
sequencer last moved the code, because the first may predate the last feed-forward. If the new
cp_trim lies in 4..31 and that code plus the new feed-forward stays inside 64..959,
the new ratio, k_I and feed-forward are sent in one transfer, so they act at the same div_clk update,
and cp_trim follows when the transfer is acknowledged (two or three reference cycles later). Any
other change relocks through band search at the new N. A switch between integer and fractional mode
is the same kind of change: `mash111` clears its accumulators at the update where frac_en changes,
and the feed-forward carries F·f_ref/K_dac. Writing N_INT and FRAC in either order, then CONTROL,
is one change of N.

Each feed-forward raises `integ`'s high gear again. In integer mode reversals of `late` are ignored
for 64 updates, as after closure. A feed-forward that lands in fractional mode (frac_en, which
crosses with it) holds the gear for 512 updates (10.2 µs). There `late` follows the modulator's
phase dither of about two VCO cycles: it reverses from the first updates, and its mean, which is
what the integral path integrates, is about a hundred times weaker than in integer mode. The
feed-forward leaves the count's quantisation, a few LSB (one count of ΔC is about 4 % of it), which
tracking gain would clear at about 0.05 LSB/µs and high gear in about 3 µs. The loss detection stays
disarmed through the hold, as after closure.

A loss of lock, or CONTROL.start, restarts at band search. The sequencer goes to ERROR when ΔC ≤ 0,
when cp_trim is outside 4..31, when the preset is outside 64..959 both in the chosen band and in
its neighbour toward the target, or when a setting sent to the div_clk domain is not acknowledged
within 255 reference cycles (a ring that does not run).

outbuf_en follows lock, or is held high by CONTROL.output_force.

## Calibration arithmetic

N is carried in units of 2^-20 as `n = N_INT·2^20 + F` (F only in fractional mode). Every division
rounds half away from zero, computed as `round(X / D) = sign(X)·((2|X| div D) + 1) div 2` with `div`
the integer floor division. The divider takes ΔC as its divisor and forms 2|X|/2^s by a shift first,
which gives the same floor.

**Band search.** Each count starts 16 reference cycles after its band change. Counts C of 64 cycles
at bands 8, then ±4, ±2 and ±1 move the band up when `C·2^18 < n` (C below 4·N) and down otherwise,
so the fourth count is at an odd band b. The neighbour across the target is b+1 if that count was
below its target, else b−1, and it is counted over 128 cycles. The distances in units of 2^-17
counts are `|C64(b)·2^18 − n|` and `|C128·2^17 − n|`, and the neighbour is kept only when its
distance is strictly smaller. If b = 15 and its count was below target, there is no neighbour and
band 15 is kept. For example, at N = 18 on a ring whose mid-code frequencies are 0.5 GHz·1.09^band, the
search counts bands 8, 4, 6 and 7 over 64 cycles, then band 6 over 128 cycles, and keeps band 7
(0.914 GHz against 0.839 GHz).

**Trim.** Counts C1 at code 256 and C2 at code 768 run over 256 cycles, each starting 16 reference
cycles after its code has been applied in the div_clk domain. With ΔC = C2 − C1 and n8 = n div 2^12
(N in 2^-8):

| result | formula | range |
|---|---|---|
| cp_trim | round(5271·n8 / (ΔC·2^16)) | 4..31, else error |
| k_I | round(5667·n8 / (ΔC·2^16)), held at 255 above | 8 bits |
| preset | 256 + round((n − C1·2^16) / (ΔC·2^7)) | 64..959, else the neighbour band |
| feed-forward | round(8·Δn / ΔC), in 2^-10 LSB | below 2^20 in magnitude |

5271 and 5667 are 20.589 and 22.137 in units of 2^-8, the values of
w_c·G·(d2−d1)/(R_p/R_d·I_u/I_lsb·16·f_ref) and w_c²·2^10·G·(d2−d1)/(3·K_bb·16·f_ref) with
w_c = 2π·1 MHz, G = 256, d2 − d1 = 512 and K_bb = √(2/π)/8 ps. The preset is
256 + (16·N − C1)·512/ΔC, and the feed-forward is ΔN·f_ref/K_dac = ΔN·8192/ΔC LSB. A feed-forward is
accepted when `floor((code·2^10 + ff) / 2^10)` lies in 64..959, with the DAC code read back at the
last marker. For example, N = 18 with C1 = 280 and C2 = 308 gives ΔC = 28, cp_trim = 13, k_I = 14
and preset = 256 + round(146.29) = 402, and a step to 18.1 gives a feed-forward of 29959 (29.3 LSB).

The three calibration divisions take 11, 7 and 10 cycles, and a retrim 21, 7 and 10.

## Lock detector

The div_clk side toggles a marker every 64 div edges and holds, with it, the longest run of equal
`late` in that interval and the DAC code. On ref_clk the first marker after closure is the
reference. At each later marker we add the reference cycles since the previous one, less 64, to a
running difference. The two clocks are phase-locked, so a marker reads 63, 64 or 65 cycles in lock
and the difference stays within ±1. A difference outside ±1 is a slip.

| event | before integ leaves high gear | after |
|---|---|---|
| slip | lock cleared, count restarted | loss |
| run over R_loss | no effect | loss |
| run over R_lock | interval not clean | interval not clean |
| no marker for 256 reference cycles | loss | loss |

Lock rises at the fourth clean interval after the reference once integ has left high gear. The
lock detector is cleared while the loop is open.

In lock the markers sit on reference edges, so each is captured at its own edge or one later, and
the difference dithers between 0 and +1, or between −1 and 0, by the side on which the reference
marker was captured. A sustained relative frequency error ε then moves the divider by |ε| of a
cycle each reference cycle, and the slip is called at the first marker after the divider has moved
more than one cycle, or more than two, against the edges it held in lock. Which of the two applies
depends on that phase alone. Markers come every 64 div cycles, and lock falls at the third
reference edge after the slip's marker (its capture, the synchroniser's output and the lock flop).
Counted from the reference edge at which the error starts, lock falls after

| markers' phase | earliest | latest |
|---|---|---|
| one cycle to move | more than 1/\|ε\| + 2 | 1/\|ε\| + 64/(1+ε) + 3 |
| two cycles to move | more than 2/\|ε\| + 2 | 2/\|ε\| + 64/(1+ε) + 3 |

reference cycles, so over every phase the detection time lies between 1/|ε| + 2 and
2/|ε| + 64/(1+ε) + 3 cycles. At ε = 0.2 % that is 502 to 1,067 cycles (10.0 to 21.3 µs). For
example, the logic bench reads lock low 510 cycles after 0.2 % fast edges start and 1,026 after
0.2 % slow ones, one in each window. The same rule bounds qualification, which spans four intervals
(256 cycles) after the reference marker: a slip stops it for every error above 2/256 (0.8 %), and
for one above 1/256 at a favourable phase. Runs over R_lock = 64 catch an error below about 0.8 %
(a beat of 1/(2·64) per cycle).

R_lock must sit above the loop's own runs in lock. At tracking gain the integral path's limit cycle
gives runs of 11 to 52 (median 24) on the model at every start-up case of the logic bench, so a
threshold of 32 spoilt about one interval in four and delayed the flag by many microseconds. In
high gear's wake the loop drains its last few LSB of overshoot with runs near 100 for two or three
intervals, so the flag typically rises 8 to 10 µs after integ leaves high gear.

## Monitor

The monitor raises a gate of G reference cycles, synchronised into the tap_clk domain as one bit,
and counts tap edges while the synchronised gate is high. The first such edge restarts the count at
one, so the count is cleared without any logic on the synchroniser's first flop. That copy returns
as a busy bit, and once it falls the count is held and read across. A reading is within one count of
f_vco·G/(16·f_ref), for example 2,304 at 0.9 GHz over 2,048 cycles, so over 2,048 cycles the reading
error from 0.8 to 1.0 GHz is at most 0.05 %. Counters have 14 bits, enough for 6,100 counts at 2.4
GHz over 2,048 cycles.

Whenever the ring runs, the monitor counts back to back over MONITOR_GATE (2,048 cycles from reset)
and compares each count with MONITOR_WINDOW, whose limits are inclusive. Band search and trim take
their own counts of 64, 128 and 256 cycles, and these cut a periodic count short. A count cut short
is neither reported nor compared, so in practice the window is judged from the preset on, with the
loop closed and in the error state. Each count is compared with the window latched when its gate
began. A write to MONITOR_WINDOW or MONITOR_GATE therefore acts from the next gate, and the count in
progress finishes against the settings it started with.

A count outside the window sets monitor_flag, which is both the output pin and STATUS.monitor_flag.
The flag is sticky. It stays set after the frequency comes back and is cleared by writing 1 to
STATUS.monitor_flag. A cause that is still present sets it again, a stopped tap at once and a
count outside the window at the end of its gate.

If the tap's activity bit stops changing for 64 reference cycles, the count reads zero, the flag is
set and any calibration count is answered with zero. The flag is set 64 to 68 reference cycles
after the activity bit's last change, which comes up to 8 tap cycles before the last tap edge (7
reference cycles at 0.9 GHz). A tap that stops while the divider runs does not touch lock.

The window is in counts of the programmed gate, so a new gate length needs a new window, and that
takes two writes with a possible gate start between them. To avoid a false flag we open the window
first (low 0, high 16383), then write the gate, then the new window. A change of N moves the
frequency in the middle of a count, so after it we write the new window and clear the flag once a
whole count has passed. For example, a window of ±0.5 % at N = 18 over 2,048 cycles is low 2292 and
high 2316. The logic bench writes a ±1 % window before start-up, and the flag stays low through
band search, trim and lock at every frequency of its sweep.

## Clock-domain crossings

Every setting of the div_clk domain (closed, tracking gear, preset, k_I, N_INT, F, frac_en,
feed-forward and its event bit, 68 bits) goes through one hold register and a toggle handshake.
The destination loads the whole word at one div_clk edge, and a feed-forward is applied at the next
update together with the new ratio. The marker of the lock detector carries its held run length and DAC code the same
way. The held values stay put for 64 div cycles, far longer than the marker takes to cross, so no
acknowledge is needed. gear_high, the monitor's gate, busy and activity bits and the resets are the
only single bits through two-flop synchronisers. pfd_en leaves a div_clk flop of its own, loaded
with the closed bit at the edge where the word lands, and cleared asynchronously by the ref_clk
side's closed bit, so that the pump stops as soon as the sequencer opens the loop, even with
div_clk stopped. div_clk and ref_clk are phase-locked with
coincident edges, so the first flop of every synchroniser between them goes metastable regularly,
and static timing must treat those paths as false.

The logic bench builds `sync` with `PURTICK_RANDOM_SYNC` defined. A change of its input less than
20 ps before the capture edge then resolves to the old or the new value at random, drawn for each
instance with a fixed Verilator seed. Every case runs that way, and one case steps the DAC code
between 511 and 512 in both directions with the divider edges 2 ps from the reference edges. A bus
taken through per-bit synchronisers reads mixed codes there (a trial with the read-back code
crossed bit by bit read 917). Synthesis and the Icarus tests leave the macro undefined.

## Registers

APB3 on ref_clk, byte addresses, no wait states (pready is always high). pslverr flags an unmapped
or unaligned address, a write to DAC_CODE, MONITOR_COUNT or CALIBRATION, N_INT outside 11..27 and
MONITOR_GATE outside 64..2,048. A refused write leaves the register unchanged. STATUS takes writes,
and only a 1 in monitor_flag acts, clearing the flag. `rtl/registers.py` holds the same map.

| address | name | access | reset | fields |
|---|---|---|---|---|
| 0x00 | CONTROL | rw | 0x00000001 | enable [0], frac_mode [1], start [2] (write 1, reads 0), override_band [4], override_dac [5], override_trim [6], override_loop [7], output_force [8] |
| 0x04 | N_INT | rw | 18 | n_int [4:0] |
| 0x08 | FRAC | rw | 0 | frac [19:0] |
| 0x0C | OVERRIDE | rw | 0x000D0C08 | band [3:0], cp_trim [12:8], k_i [23:16], loop_closed [24], tracking_gear [25] |
| 0x10 | OVERRIDE_DAC | rw | 512 | dac_code [9:0] |
| 0x14 | LOCK_THRESHOLDS | rw | 0x01000040 | r_lock [9:0] (64), r_loss [25:16] (256) |
| 0x18 | MONITOR_GATE | rw | 2048 | gate [11:0] |
| 0x1C | MONITOR_WINDOW | rw | 0x3FFF0000 | low [13:0], high [29:16] |
| 0x20 | STATUS | ro, w1c | | lock [0], cal_error [1], monitor_flag [2] (write 1 to clear), gear_high [3], state [7:4], band [11:8], cp_trim [20:16], k_i [31:24] |
| 0x24 | DAC_CODE | ro | | dac_code [9:0], read back at the last marker |
| 0x28 | MONITOR_COUNT | ro | | count [13:0], measurements [23:16] (completed periodic counts, wrapping) |
| 0x2C | CALIBRATION | ro | | delta_count [14:0] (two's complement), preset [25:16] |

The overrides replace the sequencer's value where they act: the band output, the preset sent to
`integ`, cp_trim with k_I, and the loop state (pfd_en and `closed` together). The sequencer keeps
running underneath, so STATUS still shows its own state, band and trim while the overrides act.
CONTROL.enable must stay set during bring-up, because clearing it sends the sequencer to OFF and
turns the bias and the ring off with it.

OVERRIDE.tracking_gear makes the loop-state override close the loop straight into tracking gear,
with no 64-update hold. It acts only while CONTROL.override_loop is set, so the sequencer's own
closures stay in high gear. It crosses to `integ` with the override's closed bit, and `integ` takes
it while the loop is open, as it takes the preset. The bit must therefore be set with loop_closed
low, and the loop closed by a second write. A single write that sets both closes in high gear. A
feed-forward still raises the high gear as usual. For example, to reopen a locked loop and close it
again at its lock point:

1. Read band, cp_trim and k_i from STATUS and the code from DAC_CODE.
2. Write the code to OVERRIDE_DAC and the three values to OVERRIDE with loop_closed 0 and
   tracking_gear 1, then set the four override bits of CONTROL (0x000000F1 in integer mode). The
   loop is open at the code.
3. Write OVERRIDE again with loop_closed 1.

While the loop is held open with tracking_gear set, STATUS.gear_high reads low, so the lock detector
is armed. If the sequencer is in CLOSED underneath, a slip in that time is a loss and sends it back
to band search.

## Verification

`tests/test_logic_rtl.py` runs the Icarus testbenches in `tests/rtl/`: band search on a synthetic
ring (the nearest band for N from 11 to 31), the trim against the fixed-point formulas above and
the design equations, the lock detector with edges 50 ps either side of coincidence (no slip over
100 µs), 1 % and 0.1 % frequency errors (a loss), a run over R_loss and a stopped divider, the
monitor from 0.8 to 1.0 GHz, its limits with readings on them, its sticky flag and clear, a window
written halfway through a gate and a stopped tap, the handshake on nearly equal clocks, the
registers, and the whole top around a behavioural ring (start-up, 18.0 to 18.1 and back, a 3 %
error, 18 to 20, a stopped ring, a flat ring). It also runs the reset test of `benches/logic_reset.py`
and a Yosys synthesis that must finish without a latch. The logic's power and timing are not
measured here.

## Closed around the model

The logic bench (`benches/logic.py`) runs `purtick_logic` under cocotb and Verilator around the
model's time-domain loop, one case a file in `tests/cases/logic/`, all on the typical parameter set
of the model's tests, some with its band table scaled. Lock is judged on the model's VCO phase to
100 ppm from the end of band search (20 µs at most). The lock flag may come up to 6.4 µs later,
which is the lock detector's own qualification (a reference marker and four clean intervals). A
closed-loop change of N is expected to retrim when the DAC code plus its feed-forward
(ΔN·8192/ΔC LSB) stays inside 64..959, and to relock through band search otherwise. A retrim must
leave no slip and no loss, and be within 100 ppm and 80 ps of mean phase 20 µs after the change.

| case | result |
|---|---|
| start-up, typical table | frequency lock 14.5 µs after band search, flag 21.4 µs |
| start-up, K_dac ×1.4 and ×0.6 | 14.6 and 14.8 µs, flag 21.4 and 22.7 µs |
| start-up, table ×0.8 and ×0.45 | 14.6 and 14.8 µs, flag 23.1 and 22.4 µs |
| 18.0 to 18.1, fractional | retrim (code 398 after feed-forward), no slip, 2.3 µs, mean phase 1 ps |
| 16.0 to 17.0, integer | retrim (code 813), no slip, 3.4 µs, mean phase 1 ps |
| 20.0 to 19.0, integer | retrim (code 259), no slip, 3.0 µs, mean phase −5 ps |
| 16.2 to 17.8, fractional, FRAC then N_INT and N_INT then FRAC | one relock in each order, the loop opened 47 cycles after the write of CONTROL with no feed-forward before it, band search over 11.3 µs after the write, flag 18.1 µs after band search |
| 18.9 to 19.1 at 0.6 of K_dac, both orders | one retrim with a 96 LSB feed-forward, no slip, lock held, 13.5 ppm, mean phase −15.5 ps |
| 16.8, then 17.8 at once | the second change relocks from a fresh read-back (code 753, 1068 with its feed-forward) |
| 16 to 16.38 and back, mode change | retrim both ways, no slip, mean phase 1.2 and −7.0 ps |
| loss (held 3 % fast) and relock | lock cleared after 1.8 µs, relock 14.3 µs after band search, flag 21.8 µs |
| held open at +1, +3, +10 % | lock never raised, and cleared when held after lock |
| ring stopped | lock cleared after 4.4 µs, monitor count 0 with its flag |
| flat and falling tables | cal_error, loop never closed |
| K_dac ×4.0 and ×0.35 | cp_trim 3 and 41 from ΔC 118 and 9, cal_error, pfd never enabled, lock never raised |
| table ×0.40 | no band reaches the preset (band 15, 0.803 GHz at code 959), cal_error, pfd never enabled, lock never raised |
| gear shift, reversals at updates 63 and 65 | high gear kept by the first, tracking gear from the second |
| ideal edges ±2 ps, then 0.2 % fast and 0.2 % slow | no slip, then lock read low 510 and 1,026 cycles after the error starts, each against 503 to 568 or 1,003 to 1,068 cycles by the markers' phase as the bench reads it |
| band sweep N = 16 to 20 by 1/64 | every preset inside 64..959 (least margin 210), no restart |
| monitor on the model locked at 0.8 to 1.0 GHz, 2,048 cycles, ±1 % window from reset | worst error 0.023 %, flag never raised |
| monitor window at N = 18, 512 cycles, limits on 575 and 577 | readings 576, flag low, raised one count beyond either limit, held until cleared |
| gate and window rewritten halfway through a gate | running count 2,304 judged against its own window, then 1,153 over 1,024 cycles, no flag; a window that excludes the count acts from the next gate |
| tap stopped, divider running | flag 63 cycles after the last tap edge, count 0, lock held; a clear while stopped leaves the flag, and it holds after the tap runs again until cleared |
| registers, gear shift | reset values, read-back and refused writes; high gear held 64 updates |
| bring-up, held open 24 LSB off the lock code, closed at it with tracking_gear | lock cleared 5.3 µs after opening; STATUS.gear_high low in all 50 reads from 4 cycles before closure to 146 after; flag 4.6 µs and 100 ppm 1.5 µs after closure, code 1 LSB from the lock code; the sequencer's own closure with the bit set reads high gear |
| codes 511 and 512 across the domains | only codes the other domain held, both ways |

The figures are those of the bench at 01ad6ab. The whole bench, with these cases, its fresh
Verilator build and the reset test, took 182 CPU seconds on a shared machine (366 in the CI job at 0024459, before the edges that no flop samples
were joined to the next edge and the band sweep restarted through CONTROL.start). The band sweep
takes about 96 of them.

