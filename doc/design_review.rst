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
       The noiseless fractional model run waits for the model.
   * - R2
     - The integral path at tracking gain takes 26–70 µs to clear a one-count preset error,
       and a closed-loop step of N above 1.13 slips cycles.
     - High
     - Gear shift (k_I × 16 from closure and each change of N or mode), feed-forward of
       ΔN·f_ref/K_dac, k_I in proportion to N/K_dac, large steps through band search.
     - ``tests/test_rtl.py`` checks the gear in ``integ``. The N steps wait for the sequencer,
       the model and the logic bench.
   * - R3
     - Binary band search ends on the wrong band for about a third of targets, so the preset
       saturates and the loop restarts into the same band.
     - High
     - One more count of the neighbouring band, keeping the nearer mid-code frequency.
     - The loop bench keeps the band nearest its target at mid code and fails if the preset
       leaves 64…959. The band-search logic and its sweep of N wait for the logic bench.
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
     - Loop bench: open-loop run at codes 256 and 768, printed ``int_code_drift_lsb``.
   * - R6
     - A truncating DAC adds 4.4–5.7 ps rms of limit cycle, which the linear estimate omits.
     - Medium
     - First-order ΣΔ of the accumulator's fractional bits onto the DAC LSB. Ring at
       −94 dBc/Hz or better at 1 MHz.
     - ``tests/test_rtl.py`` checks the ΣΔ average. The jitter comparison waits for the model.
   * - R7
     - An extracted ring runs at 0.45–0.8 of its schematic, so a 25 % margin fails
       tuning_high at ss_hot.
     - High
     - Junction areas and wire loads in every schematic, schematic at 1.6 GHz or more at
       ss_hot with the bank off and 0.8 GHz or less at ff_cold with it on, bank span 3.5:1.
     - vco bench at every corner. The extracted ring waits for the layout.
   * - R8
     - The run-length lock detector reads lock several per cent off frequency.
     - High
     - Lock also needs no slip, loss on any slip, cleared at closure, armed after first lock.
     - Waits for ``lockdet`` and the logic bench.
   * - R9
     - Multi-bit codes crossing between phase-locked clocks through per-bit synchronisers read
       0 or 1023 at 511 ↔ 512.
     - High
     - Hold register and toggle handshake for every multi-bit crossing.
     - Waits for the register block and the logic bench. In the transistor loop the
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
     - Fixed in ``integ``, checked by ``tests/test_rtl.py``. Loss stays disarmed until then
       in ``lockdet``, which is not built yet.
   * - S2
     - A stopped ring leaves lock set and the monitor showing its last good count.
     - ref_clk timeouts on missing tap_clk and div_clk activity clear lock and report a count
       of zero with the flag raised.
     - Not built yet (``lockdet`` and ``monitor``), listed in ``signoff/pending``.
   * - S3
     - A closed-loop change of N keeps the old pump trim, so the bandwidth leaves its limits.
     - Recompute cp_trim and k_I from the stored K_dac and the new N, loaded with the ratio.
     - Not built yet (``seq`` and ``trim``), listed. The loop bench already sets both from N.
   * - S4
     - No control opens the proportional loop during search and trim, so the trim counts can
       read a pulled ring.
     - The PFD has an enable (en = 0 holds up and dn low), driven by the sequencer.
     - Fixed: ``pfd`` has ``en``, and the loop bench's open-loop counts run with it low.
   * - S5
     - No row tests the divider at 1.0 GHz or at ratios 21 to 24.
     - A transistor divider bench at every corner over every ratio 13…24 with changes
       including 15 ↔ 16, above the ring's top frequency.
     - Fixed: divider bench and row ``divider_count``.
   * - S6
     - The exact 256-to-256 slip check reads 255 or 257 in lock and declares a false loss.
     - Track the running difference of div and ref edges and call a slip only outside ±1.
     - Not built yet (``lockdet``), listed.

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
     - Loop bench, settling run at every corner (``int_lock_after_closure_us`` and the
       loop rows).
   * - R11
     - The whole transistor loop costs 50–55 CPU minutes a run, so CI can't judge three
       corners in its 120 minutes.
     - High
     - The two-run form at every corner in CI; ``make loop`` keeps the whole transistor loop
       at tt with its record in ``doc/results/``.
     - The CPU time of every run in the loop bench's log, and the CI job's time.
   * - R12
     - A confirm run started by hand-over or ``uic`` kicks the bias filter and fails for the
       bench's sake, and ff_cold's operating point took over ten minutes.
     - High
     - Probe and confirm runs start the whole deck from its own operating point, open at the
       settled code, with the reference placed from the probe's divider edges. A 10 pS shunt
       on every node solves the point in seconds at every corner
       (``doc/notes/ff-cold-operating-point.md``). The fractional confirm runs until the ratio
       has crossed 16 twice.
     - Rows ``loop_transistor_count`` and ``loop_transistor_correction`` at every corner.
   * - R13
     - A settling run on the 20 ps step costs as much as the run it replaces.
     - High
     - The ring is ``d_osc`` on the ring's own input devices and the divider a counter in the
       co-simulated logic, so the analog step follows the reference edges.
     - CPU time of each settling run in the bench's log (about two minutes at tt).
   * - R14
     - A phase step can't see the integral path.
     - Medium
     - Row ``model_acquisition`` compares the model's DAC code with the settling run's.
     - The settling run prints the code's trajectory. The model is not built yet, so the row
       is listed in ``signoff/pending``.
   * - R15
     - The step run's start error fills the whole 20 % of a 200 ps step.
     - Medium
     - The figure is the difference of two whole-deck runs from one start.
     - Not built yet (the step runs wait for the model), listed.
   * - R16
     - A logic bench without corners has no honest corner parameters.
     - Medium
     - The model bench runs the loop around ``purtick_logic`` at each corner.
     - Not built yet, listed.
   * - R17
     - The detector's offset is judged at tt alone.
     - Low
     - The detector bench also runs at ss_hot and ff_cold.
     - Not built yet in the detector bench. The settling runs print the loop's mean edge
       offset at every corner.
