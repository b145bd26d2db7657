Design review of the plan
=========================

The plan was reviewed before design work by reading it against the specification and working concrete
cases through it by hand. Each fault below was shown with a failing case. The fix is now part of the
plan. The last column names the test or run that covers it, or the part that will carry it where that
part is not built yet (those parts are listed in ``signoff/pending``).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A cycle count over 1 µs cannot resolve 100 ppm (912/913 cycles at N = 18.25), and the
       MASH wander makes end-point averages exceed 100 ppm in perfect lock.
     - High
     - Frequency is the least-squares slope of the VCO phase from interpolated crossings over
       a 1 µs window, slid one reference edge at a time.
     - ``tests/test_measure.py`` (900 MHz·(1 + 50 ppm) reads 50 ± 2 ppm, 912.5 MHz at
       N = 18.25 reads 0 ± 2 ppm, factor of 2 and sign caught). The loop bench uses it.
       The noiseless fractional model run is ``test_fractional_lock_reads_below_30_ppm`` in
       ``tests/test_model_timedomain.py`` (16.5 ppm at N = 16.38 and 12.3 ppm at 19.7 against
       30 ppm).
   * - R2
     - The integral path at tracking gain takes 26–70 µs to clear a one-count preset error,
       and a closed-loop step of N above 1.13 slips cycles.
     - High
     - Gear shift (k_I × 16 from closure and each change of N or mode), feed-forward of
       ΔN·f_ref/K_dac, k_I in proportion to N/K_dac, large steps through band search.
     - ``tests/test_rtl.py`` checks the gear in ``integ``. The logic bench's cases
       ``change_of_n_one``, ``change_of_n_small``, ``change_of_n_down`` and
       ``integer_fractional`` retrim with no slip and a mean phase within 80 ps.
       ``change_of_n_large`` (16.2 to 17.8) relocks through band search on the typical table,
       because its feed-forward would take the code from 563 to 1067, outside 64…959, and
       counts no slip. The steps run on the typical table alone, and the one-count preset
       error case is not in the logic bench.
   * - R3
     - Binary band search ends on the wrong band for about a third of targets, so the preset
       saturates and the loop restarts into the same band.
     - High
     - One more count of the neighbouring band, keeping the nearer mid-code frequency.
     - The loop bench keeps the band nearest its target at mid code and fails if the preset
       leaves 64…959. The logic bench's ``band_sweep`` case runs ``bandsearch`` from N = 16 to
       20 in steps of 1/64 with every preset inside 64…959 (least margin 248) and no restart,
       on the typical table only.
   * - R4
     - At N = 16.38 the re-enabled fourth divider cell is out of step, so the first cycle
       after 15 → 16 is short by up to 8 VCO cycles.
     - High
     - Hold the fourth cell in its start state below 16 and release it with the end-of-cycle
       load pulse.
     - Divider bench (row ``divider_count``) at every corner with the 16.38 sequence and
       13 ↔ 24 steps, and the planted fault ``tests/faults/divider_direct_release.patch``.
   * - R5
     - A transistor loop preset from a code 0.2 % off carries 318 ps of phase that takes 15 µs
       to clear, so the phase row measures the preset.
     - Medium
     - Preset from an open-loop count of the same deck at two DAC codes. The phase figure is
       void unless the accumulator moved less than one LSB in its window.
     - Loop bench: two open-loop runs, one at code 256 and one at 768, and printed
       ``int_code_drift_lsb``.
   * - R6
     - A truncating DAC adds 4.4–5.7 ps rms of limit cycle, which the linear estimate omits.
     - Medium
     - First-order ΣΔ of the accumulator's fractional bits onto the DAC LSB. Ring at
       −94 dBc/Hz or better at 1 MHz.
     - ``tests/test_rtl.py`` checks the ΣΔ average.
       ``test_time_domain_jitter_matches_the_budget`` in ``tests/test_model_linear.py`` runs
       the time-domain model with integer codes, their ΣΔ and all noise on, and holds its
       jitter within 0.5 ps of the linear estimate at N = 18 and 20. The ring reads
       −89.1 dBc/Hz at 1 MHz in the jitter estimate at tt, short of −94 (F3).
   * - R7
     - An extracted ring runs at 0.45–0.8 of its schematic, so a 25 % margin fails
       tuning_high at ss_hot.
     - High
     - Junction areas and wire loads in every schematic, schematic at 1.6 GHz or more at
       ss_hot with the bank off and 0.8 GHz or less at ff_cold with it on, bank span 3.5:1.
     - vco bench at every corner, now on the drawn ring's extraction (``layout/ring.py``,
       capacitance only, parallel fingers merged with ``m`` by ``layout/merge_fingers.py``).
       The extraction runs at about 0.90 of the schematic's frequency at tt, far above the
       0.45 the review feared, because the schematic already carried junction areas and wire
       loads. The ring's own configuration holds ``ring_band_overlap`` on the extraction
       (71.7, 68.6 and 75.4 % at tt, ss_hot and ff_cold). The vco bench's misses at the
       crossings of the ranges are entered as F4.
   * - R8
     - The run-length lock detector reads lock several per cent off frequency.
     - High
     - Lock also needs no slip, loss on any slip, cleared at closure, armed after first lock.
     - ``tests/test_logic_rtl.py`` (1 % and 0.1 % errors lose lock) and the logic bench's
       ``held_open`` case: lock is never raised with the loop held open at +1, +3 and +10 %,
       and it is cleared within 10 µs when the hold starts after lock.
   * - R9
     - Multi-bit codes crossing between phase-locked clocks through per-bit synchronisers read
       0 or 1023 at 511 ↔ 512.
     - High
     - Hold register and toggle handshake for every multi-bit crossing.
     - Logic bench's ``crossing`` case, with every synchroniser resolving at random inside
       20 ps: the DAC code stepped between 511 and 512, divider edges 2 ps from the reference,
       reads back only codes the div_clk domain produced. In the transistor loop the
       co-simulated logic runs on div_clk alone.

Second review
-------------

A second reading of the plan found six more cases. Each is entered here with its state.

.. list-table::
   :header-rows: 1
   :widths: 4 34 30 32

   * - Case
     - Failing case
     - Fix
     - State
   * - S1
     - After a change of N the first ``late`` reversal can come at once and drop the gear
       while a 5 MHz feed-forward error remains.
     - Reversals are ignored for the first 64 updates after closure, a feed-forward add or a
       mode change, and the gear drops at the next reversal after that.
     - Fixed in ``integ``, checked by ``tests/test_rtl.py`` and the logic bench's
       ``gear_shift`` case (reversals in the first 64 updates keep the high-gear ramp, a later
       one drops the gear). ``lockdet`` keeps loss disarmed until then.
   * - S2
     - A stopped ring leaves lock set and the monitor showing its last good count.
     - ref_clk timeouts on missing tap_clk and div_clk activity clear lock and report a count
       of zero with the flag raised.
     - Built in ``lockdet`` and ``monitor``. Logic bench's ``ring_stop`` case: lock cleared
       4.4 µs after the ring stops, monitor count 0 with its flag raised.
   * - S3
     - A closed-loop change of N keeps the old pump trim, so the bandwidth leaves its limits.
     - Recompute cp_trim and k_I from the stored K_dac and the new N, loaded with the ratio.
     - Built in ``seq`` and ``trim``. The logic bench's change-of-N cases read the bandwidth
       from the loaded trims (0.96 to 1.07 MHz). The loop bench sets both from N.
   * - S4
     - No control opens the proportional loop during search and trim, so the trim counts can
       read a pulled ring.
     - The PFD has an enable (en = 0 holds up and dn low), driven by the sequencer.
     - Fixed: ``pfd`` has ``en``, and the loop bench's open-loop counts run with it low.
       ``seq`` holds pfd_en low through band search and trim, checked by the whole-logic test
       of ``tests/test_logic_rtl.py``.
   * - S5
     - No row tests the divider at 1.0 GHz or at ratios 21 to 24.
     - A transistor divider bench at every corner over every ratio 13…24 with changes
       including 15 ↔ 16, above the ring's top frequency.
     - Fixed: divider bench and row ``divider_count``.
   * - S6
     - The exact 256-to-256 slip check reads 255 or 257 in lock and declares a false loss.
     - Track the running difference of div and ref edges and call a slip only outside ±1.
     - Built in ``lockdet``. Logic bench's ``coincidence`` case (edges alternating 2 ps either
       side of the reference: no slip) and ``frequency_error`` case (0.2 % fast: lock cleared
       by the slip), and the planted fault ``tests/faults/logic_slip_window.patch`` (F1).

Review of the first loop
------------------------

The netlists, the loop bench and the notes of the first transistor loop were read against the
changed plan. Each case is entered here with its state.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R10
     - The open-loop preset was blamed on a count taken 100 ns after a 9-bit DAC step, and
       the integer loop settled inside its judged window.
     - High
     - Each count starts 300 ns after its code step, the lock time after closure is printed,
       and the settling run waits 4 µs before its judged window. Counting later moved K_dac by
       0.1 % only. The offset comes from the running pump (three codes) and, in the whole
       transistor loop, most likely from the drifting bank plates (``doc/notes/loop-preset-offset.md``).
     - Loop bench at every corner: the open counts are two runs, each holding its code from
       the start and counting from 300 to 400 ns after it. The settling run prints
       ``int_lock_after_closure_us`` and gives the loop rows.
   * - R11
     - The whole transistor loop costs 50–55 CPU minutes a run, so CI can't judge three
       corners in its 120 minutes.
     - High
     - The two-run form at every corner in CI; ``make loop`` keeps the whole transistor loop
       at tt with its record in ``doc/results/``.
     - The CPU time of every run is in the loop bench's log, and the CI job's time is
       recorded in the README. The loop bench at tt took 120 CPU minutes in the CI job at
       16f93e9, its own block runs included, and its longest chain of dependent runs about
       34 CPU minutes (the step runs take 1,100 s each). The job took 100 minutes against
       the plan's 45, so R11 is not met yet; the item ``ci_time`` in ``signoff/pending``
       gives the causes.
   * - R12
     - A confirm run started by hand-over or ``uic`` kicks the bias filter and fails for the
       bench's sake, and ff_cold's operating point took over ten minutes.
     - High
     - Probe and confirm runs start the whole deck from its own operating point, open at the
       settled code, with the reference placed from the probe's divider edges. A 10 pS shunt
       on every node solves the point in seconds at every corner
       (``doc/notes/ff-cold-operating-point.md``). The fractional confirm runs until the ratio
       has crossed 16 twice.
     - Probe and confirm runs start from the deck's own operating point. Rows
       ``loop_transistor_count`` and ``loop_transistor_correction`` at every corner.
   * - R13
     - A settling run on the 20 ps step costs as much as the run it replaces.
     - High
     - The ring is ``d_osc`` on the ring's own input devices and the divider a counter in the
       co-simulated logic, so the analog step follows the reference edges.
     - CPU time of each settling run in the bench's log (about three minutes at tt). The
       step runs of R15 are whole-deck runs and cost 1,140 s each.
   * - R14
     - A phase step can't see the integral path.
     - Medium
     - Row ``model_acquisition`` compares the model's DAC code with the settling run's.
     - Row ``model_acquisition`` in the loop bench at every corner, against the settling
       run's code means. Judged in CI; see the README.
   * - R15
     - The step run's start error fills the whole 20 % of a 200 ps step.
     - Medium
     - The figure is the difference of two whole-deck runs from one start.
     - Row ``model_agreement`` from the runs ``int_step_0`` and ``int_step_200`` at tt.
       Judged in CI; see the README.
   * - R16
     - A logic bench without corners has no honest corner parameters.
     - Medium
     - The model bench runs the loop around ``purtick_logic`` at each corner.
     - Row ``lock_time`` in the model bench at every corner, from ``benches/logic/lock.py``
       (the real logic under cocotb around the model with the corner's parameters).
   * - R17
     - The detector's offset is judged at tt alone.
     - Low
     - The detector bench also runs at ss_hot and ff_cold.
     - Own row ``static_phase_error_corners`` in ``signoff/purtick.toml`` (9.7 ps at ss_hot,
       1.2 ps at ff_cold). The settling runs print the loop's mean edge offset at every
       corner.

Planted faults and findings
---------------------------

Three faults were planted to show that the checks catch them. The jitter estimate and the runs at
the crossings of the ranges found the other cases. Each is entered here with its state.

.. list-table::
   :header-rows: 1
   :widths: 4 34 30 32

   * - Case
     - Fault or finding
     - Effect and fix
     - State
   * - F1
     - Planted: the lock detector calls a slip when the edge difference leaves 0 rather than
       ±1 (``tests/faults/logic_slip_window.patch``).
     - A marker that reads 63 or 65 reference cycles in lock counts as a slip, so the
       start-up and change-of-N cases see lock late, dropped or never raised.
     - Aimed at row ``logic_bench``. Caught in the CI job at 16f93e9: 84 failed checks.
   * - F2
     - Planted: R_p drawn as one 20 kΩ unit instead of two
       (``tests/faults/vtoi_single_rp.patch``).
     - R_p/R_d falls from 2 to 1 while the trim still sets the pump for 2, so the unity-gain
       frequency falls by about half.
     - Aimed at row ``bandwidth_low`` of the model bench, which measures the ratio in its
       V-to-I run. Caught in the CI job at 16f93e9: 0.488 MHz at tt against 0.8 MHz.
   * - F3
     - Left to the designers by the review: the ring's stages at minimum length and the floor
       filter's corner near 1 MHz. The jitter estimate by source gave 92 ps at tt, the
       stages only 3 ps of it, but the ring's input diode and the bias floor's filter far
       over their shares.
     - The ring's diode and sink went to L = 4 µm. The floor's and the DAC reference's gate
       filters went to sub-kilohertz corners with a start-up bypass. Notes *The ring's input
       diode set its phase noise* and *The bias core's flicker reached the control node*.
     - Noise bench at tt: 19 ps, still over the 12 ps of row ``jitter``. A larger I_ctl, a
       longer DAC reference sink and a degenerated floor mirror are the steps left. Random
       jitter is an estimate from simulated sensitivities and device noise.
   * - F4
     - At the crossings of the ranges, on the ring's schematic, the vco bench missed
       tuning_low at ff, 1.71 V, 125 °C with the passives low (0.816 GHz) and band_overlap at
       1.89 V, −40 °C with them high (7.1 % at ff, 17.8 % at ss). The PFD's reset pulse is
       261 to 265 ps at ss, 1.71 V, −40 °C.
     - Rerun on the drawn ring's extraction (``make crossings`` at ee7e339): the band overlap
       reads 22.8 % at worst and the lowest frequency 0.740 GHz at worst, so both are met.
       Proposed for the pulse: one inverter of the reset path starved from the constant-gm
       bias (note *PFD reset pulse over 250 ps at ss, 1.71 V, -40 °C*).
     - Tuning and overlap met at every crossing. The reset pulse is not mended and stays in
       ``signoff/pending``. The runs are recorded in *Blocks at the crossings of the ranges*.
   * - F5
     - Planted: the via2 from a single-drain band switch up to its plate tab left out in
       ``layout/ring.py`` (``tests/faults/ring_switch_via.patch``).
     - The plates of bits 0 and 1 float, so those bank units never load the ring and the
       bands lose their lowest steps. DRC stays clean.
     - Aimed at LVS of the ring's own configuration (``signoff/ring.toml``), whose fault
       rebuilds only the GDS. Caught by LVS in ``signoff run signoff/ring.toml``.
   * - F6
     - Found while constraining the flow: ``integ`` added the detector's ``late`` straight into
       its accumulator, and within a few ps of the threshold ``late`` settles up to 9 ns after
       the div edge, so bits of the accumulator could capture different values of it. The
       same paths missed setup by 2.8 ns at the slow corner.
     - ``late`` is registered ahead of the adder, the sigma-delta carry comes from the
       registered accumulator, and ``mash111`` is pipelined (note *Setup slack of the logic at
       div_clk*). A decision reaches the DAC three updates after its edge instead of one.
     - Mended, and the flow bench met setup by 0.0075 ns (run under ``signoff sim`` at
       5114111). The added latency moved the model's step response away from the transistor
       loop's (``model_agreement`` 23 % at tt against 20 %), which is listed in
       ``signoff/pending``.
