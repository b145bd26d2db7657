Design review of the plan
=========================

The plan was reviewed before design work by reading it against the specification and working
concrete cases through its equations, with small sampled-loop sketches in Python. Each fault below
was shown with a failing case. The fix is now part of the plan. The last column names the test or
run that covers it, or the part that will carry it where that part is not built yet.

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
       In the CI job at 5ba2b01 it read tuning_high 1.80, 1.67 and 2.09 GHz, tuning_low
       0.473, 0.404 and 0.603 GHz and band_overlap 40.2, 37.6 and 43.2 % at tt, ss_hot and
       ff_cold. The ring's own configuration holds ``ring_band_overlap`` on Magic's extraction
       (75.8, 73.5 and 78.7 % in the same job). The extraction keeps far more of the
       schematic's speed than the 0.45 the review feared, because the schematic already
       carried junction areas and wire loads. At ff, 1.71 V, 125 °C with the passives low,
       band 0 at code 0 reads 0.740 GHz on it against 0.828 GHz on the bare schematic
       (``make crossings`` at ee7e339). The vco bench's misses at the crossings of the ranges
       are entered as F4.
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
       mode change (512 after a feed-forward in fractional mode, F9), and the gear drops at the
       next reversal after that.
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
       transistor loop, most likely from the drifting bank plates (note *The integer loop ends
       below its open-loop preset*).
     - Loop bench at every corner: the open counts are two runs, each holding its code from
       the start and counting from 300 to 400 ns after it. The settling run prints
       ``int_lock_after_closure_us`` and gives the loop rows.
   * - R11
     - The whole transistor loop costs 50–55 CPU minutes a run, so CI can't judge three
       corners in its 120 minutes.
     - High
     - The two-run form at every corner in CI; ``make loop`` keeps the whole transistor loop
       at tt with its record in ``doc/results/``.
     - The CPU time of every run is in the loop bench's log. In the CI job at 93974a6 the
       loop bench took 36.6 CPU minutes and 23.7 minutes of wall time at tt, and 11.8 and
       13.7 CPU minutes at ss_hot and ff_cold, and the job 30.2 minutes (125 CPU minutes and
       48 minutes of wall time at tt, and 100 minutes, at 5ba2b01). R30 and R35 carry the
       job's time.
   * - R12
     - A confirm run started from another run's node voltages or ``uic`` kicks the bias filter
       and fails for the bench's sake, and ff_cold's operating point took over ten minutes.
     - High
     - Confirm and step runs start the whole deck from its own operating point, open at the
       settled code for 300 ns, and place their reference from their own divider edges. A 10 pS shunt
       on every node solves the point in seconds at every corner (note *Whole-loop operating
       point stalled on the divider's dynamic nodes*). The fractional confirm runs until the
       ratio has crossed 16 twice.
     - Confirm and step runs start from the deck's own operating point. Rows
       ``loop_transistor_count`` and ``loop_transistor_correction`` at every corner.
   * - R13
     - A settling run on the 20 ps step costs as much as the run it replaces.
     - High
     - The ring is ``d_osc`` on the ring's own input devices and the divider a counter in the
       co-simulated logic, so the analog step follows the reference edges.
     - CPU time of each settling run in the bench's log (about three minutes at tt). The
       step runs of R15 are whole-deck runs and took 1,568 and 1,572 s of CPU in the CI job
       at 5ba2b01.
   * - R14
     - A phase step can't see the integral path.
     - Medium
     - Row ``model_acquisition`` compares the model's DAC code with the settling run's.
     - Row ``model_acquisition`` in the loop bench at every corner, against the settling
       run's code means: 14.4, 16.4 and 16.0 % at tt, ss_hot and ff_cold in the CI job at
       5ba2b01.
   * - R15
     - The step run's start error fills the whole 20 % of a 200 ps step.
     - Medium
     - The figure is the difference of two whole-deck runs from one start.
     - Row ``model_agreement`` from the runs ``int_step_0`` and ``int_step_200`` at tt:
       23.0 % against 20 % in the CI job at 5ba2b01, after ``integ`` was pipelined (F6).
       R23 and R34 carry it.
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
     - Own row ``static_phase_error_corners`` in ``signoff/purtick.toml``: 1.6, 9.8 and
       0.7 ps at tt, ss_hot and ff_cold in the CI job at 5ba2b01. The settling runs print the
       loop's mean edge offset at every corner.

Review of the built design
--------------------------

The third reading took the netlists, benches, logic, model and records at commit 9167459, with
short ``.noise`` and operating-point runs of the blocks and a flat synthesis of the logic, and then
the plan as it changed. A case whose part is built names its test or run. A case whose part is not
built yet names the work that will carry it and is open.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R18
     - At tt, band 7, code 480, an I_ctl of 81 µA is mirrored 8.5 times into 689 µA of stage
       current, so of the ring's 12.6 ps the input diode gives 11.5, the sink 4.4 and the
       stages 2.4. Four times the ring current leaves that ratio and buys little.
     - High
     - Mirror ratio M ≤ 1, with the diode at least as large as the sink. The diode's share
       falls as √M.
     - The diode is 48 fingers of 8/4 µm against the sink's 34 (M = 34/48), and the control
       node runs near 1 mA (R19), so the stages keep their current. The jitter estimate by
       source at every corner (row ``jitter``, the model bench's noise runs at N = 16, 18 and
       20) reads the input diode at 3.41 to 4.13 ps against its 3.5 ps share in the CI job at
       the release run at b5a85cb (11.5 ps before). Note *The ring's input mirror amplified its diode's noise*.
   * - R19
     - At K_i of 9.1 MHz/µA the V-to-I and DAC alone give 8.2 ps and the thermal noise of R_p
       and R_d 3.0 ps, against 3 ps for the whole control path, so no quieter bias can meet
       the row.
     - High
     - Every source at ictl is scaled up by s (about 12), with R_p and R_d down and C_p up by
       s, so the control node runs near 1 mA while K_p, K_dac per LSB and the trim stay. DAC
       units in strong inversion, and longer DAC reference and floor mirrors.
     - Built with s = 12: floor 600 µA, V-to-I 270 µA with R_p 3.33 kΩ and R_d 1.67 kΩ, DAC
       LSB 240 nA, pump unit 6 µA, K_i about 0.72 MHz/µA. Row ``jitter`` reads 6.67, 6.49 and 7.08 ps at
       tt, ss_hot and ff_cold in the CI job at the release run at b5a85cb (20.5, 20.6 and 19.5 before), the
       control node 2.24 to 2.34 ps against its 3 ps share. An estimate from simulated sensitivities
       and device noise.
   * - R20
     - vref is regulated to a divider of vdd, so at tt 20 mV of supply moves the control
       current by 0.42 µA (about 21 %/V of frequency), and a 1 mV tone at 2 MHz gives about
       −28 dBc.
     - Medium
     - vref from a mirrored bias current into a res_high_po.
     - vref is a filtered bias current into res_high_po behind a flipped follower (notes *The bias followed the
       supply* and *vref's noise came from the core through side paths*). Own row ``supply_pushing`` in the vco bench reads
       0.30, 3.78 and 0.51 %/V at tt, ss_hot and ff_cold in the CI job at the release run at b5a85cb, against 5 %/V.
   * - R21
     - Binary DAC units of 0.42/4 µm in weak inversion mismatch by about 12 %, so the
       511 → 512 step has σ near 3.9 LSB and about 40 % of parts are non-monotonic there.
     - High
     - Segmented units in strong inversion, within ±0.5 LSB of DNL.
     - Three unary top bits (seven cells of 128 units) and seven binary bits, units of
       0.84/20 µm at 240 nA, each source with its ``mult`` so the kit draws its mismatch
       (note *Mismatch of a multiplied device follows mult, not m*). Own row ``dac_dnl`` in the new DAC bench reads
       0.27 at worst LSB over 10 fixed-seed samples at tt in the CI job at the release run at b5a85cb, against 0.5 LSB.
   * - R22
     - The ripple pole is fitted to 400 ns steps of vp at trim 4, while the loop drives
       sub-nanosecond pulses at trim 13. In the first cycle of the step run the transistor
       loop removed 4 ps of the 200 ps and the model 14. A pole near 1.5 MHz would take the
       phase margin from 72.6° to about 46°.
     - High
     - The pole and the V-to-I's delay are fitted to one pump pulse at the lock trim.
     - The model bench gives one 400 ps pulse at the lock trim and fits i(ictl) over 100 ns to
       a pole and a delay, which the linear budget and the time-domain loop both apply (note
       *V-to-I pole read from steps the loop never drives*; ``tests/test_model_bench.py``). Rows ``phase_margin`` (55.8° at
       worst) and ``model_agreement`` (7.93 % at tt) in the CI job at the release run at b5a85cb.
   * - R23
     - The step pair started 300 ps off the lock point, in high gear, and stepped 15 updates
       after closure, so its two runs decided differently and their difference was not a
       step response. Started in lock, the model rings to +82 ps in high gear and reads
       −0.1 ps once the gear drops.
     - High
     - The runs ``int_step_0`` and ``int_step_200`` start the whole deck at the settling run's
       lock point, open for 300 ns, and close through the loop-state override straight into
       tracking gear (R34). The 200 ps step comes 300 ns after closure and is followed for
       0.5 µs. The bench stops if either run is in high gear, has slipped or has moved the
       accumulator by more than a few LSB before the step.
     - Row ``model_agreement`` at tt: 8.27 % in the CI job at 93974a6 (23 % at 5ba2b01), both
       runs in tracking gear and 1 LSB from their start at the step;
       ``test_phase_step_response`` in ``tests/test_model_timedomain.py``.
   * - R24
     - Jitter is judged at the worst N but measured at N = 18. The DAC reference sink's noise
       grows with the lock code squared, so at N = 20 (code 523 against 369) that source is
       about twice as large.
     - Medium
     - The control node's ``.noise`` and the ring's sensitivity at the lock points of N = 16,
       18 and 20.
     - The model bench runs the control node's ``.noise`` and the ring's impulse sensitivity at
       the lock points of N = 16, 18 and 20, and each N takes the nearest point (17 and 19 the
       worse neighbour); note *Jitter was measured at N = 18 and judged at every N*, ``tests/test_noise.py``. Row ``jitter``
       in the CI job at the release run at b5a85cb.
   * - R25
     - ngspice ends an aborted transient with exit status 0 and a record. ``count_errors``
       counts every divider edge from reset and ``correction_errors`` needs four pairs, so a
       run cut a few cycles after closure reads 0 and 0.
     - High
     - One function, ``run_ngspice`` in ``benches/loop.py``, starts ngspice for every bench
       script and fails a transient whose record ends before its stop time. The confirm
       figures fail on fewer closed cycles than asked.
     - ``tests/test_confirm.py``: a truncated record fails, fewer closed cycles than asked
       fail, and a slip in them fails.
   * - R26
     - Setup slack is read at the slow corner and hold at the fast one, so negative setup at
       the fast corner or negative hold at the slow one passes.
     - High
     - The flow bench prints setup and hold slack each as the worst over the slow and fast
       corners, as the locked rows now say.
     - ``tests/test_flow_reports.py``, with the worse slack at either corner in turn. The
       flow bench read 0.286 ns of setup and 0.095 ns of hold, each the worst over both
       corners, in the CI job at 93974a6.
   * - R27
     - A change from 16.2 to 17.8 written as F, then N_int: the second retrim judges 878 on
       the code from before the first feed-forward (563, not 752) and saturates the DAC
       44 LSB short, about 0.8 % off, until slips force a relock.
     - Medium
     - N_INT and FRAC are buffered, and each write of CONTROL loads both with its own
       frac_mode, so a new N is one change in either write order. The range test waits for
       the second DAC code read back since the sequencer last moved the code.
     - Logic bench cases ``change_of_n_large_frac_first`` and
       ``change_of_n_large_n_int_first`` (one relock, the loop open within 256 reference
       cycles and no feed-forward before it), ``change_of_n_fits_frac_first`` and
       ``change_of_n_fits_n_int_first`` (18.9 to 19.1 at 0.6 of typical K_dac, one
       feed-forward and no loss of lock) and ``change_of_n_back_to_back`` (16.8 and at once
       17.8, which fed forward twice into saturation before), for row ``logic_bench``.
   * - R28
     - ``psel`` stays low in the reset test, so ``prdata`` reads zero whatever the state. With
       the monitor's measurements left without reset, CALIBRATION is unknown and the test
       still passes.
     - Medium
     - After reset the test reads every address of the register map once over APB and judges
       every bit of each read and of every output against its expected value.
     - Row ``logic_reset``. ``tests/test_logic_rtl.py`` removes the reset of the measurements,
       changes a reset value and drops an output's driver, and each counts once.
   * - R29
     - cp_trim outside 4…31 (K_dac above about 3.8 or below 0.39 of typical) and a preset
       outside the range in every band (band tables slowed to 0.40) reach their error
       branches in no case.
     - Medium
     - Three logic bench cases, each expecting the error status with the PFD never enabled.
     - Logic bench cases ``calibration_dac_gain_high`` (ΔC 118, cp_trim 3),
       ``calibration_dac_gain_low`` (ΔC 9, cp_trim 41) and ``calibration_slow_040`` (band 15,
       no band above 0.803 GHz at code 959), each with STATUS in ERROR, cal_error held, the PFD
       never enabled and lock never raised, for row ``logic_bench``.
   * - R30
     - The CI job at 5ba2b01 took 100 minutes. The loop bench's chain at tt (35 CPU minutes on
       an idle core) started 26 minutes in, the flow took 86 CPU minutes for 964 flops, and
       the V-to-I fault reran a 25 CPU-minute model bench at every corner. On two cores the
       same job would need four hours.
     - Medium
     - The locked rows are ordered longest bench first, and every bench prints its own CPU
       time and that of each run. The budget is split by bench (R35).
     - CI's time and each bench's CPU time as printed in the CI job (see *Time of the CI job*
       below).
   * - R31
     - With R_p and R_d at 3.3 kΩ the proportional gain is 2·(1 + Z_v/R), Z_v being vref's
       source impedance. An unbuffered vref of 10 µA into 90 kΩ multiplies it about 28
       times, and the built regulator peaks at 2.3 kΩ near 12.6 MHz, which slows the ripple
       response up to 2.4 times. The trim measures K_dac and corrects neither.
     - High
     - vref is buffered to 2 % of R_p or less from DC to 20 MHz, for ±25 µA.
     - The flipped follower holds vref to 36–53 Ω from DC to 20 MHz with ±50 µA at every
       corner (``benches/char/vref_buffer.sp``). Rows ``bandwidth_high`` (1.124 MHz at worst)
       and ``phase_margin`` with the pump-pulse run, in the CI job at the release run at b5a85cb.
   * - R32
     - The V-to-I's amplifier is left out of the scaling. Its output node grows from about 1.1
       to 11 pF, so its lag falls from about 15 MHz (6.9 at ss_hot) to 1.5 MHz (0.7), which
       takes the phase margin under 50° at tt.
     - High
     - The amplifier scales with the sources, with its lag above 5 f_r.
     - The amplifier runs at about 140 µA with short loads and a MIM compensation cap, its lag
       56–128 MHz, at least 6.9 times f_r over the crossings (note *V-to-I amplifier lag after
       the twelvefold scaling*). Row ``phase_margin`` from the pump-pulse run at every corner in the CI job at
       the release run at b5a85cb.
   * - R33
     - vref moves the frequency at about 0.23 GHz/V whatever s is, about 0.05 ps per nV/√Hz.
       10 µA into 90 kΩ gives about 102 nV/√Hz, or 5.2 ps, more than the control node's
       share.
     - Medium
     - vref is filtered below 1 kHz, the buffer's input noise is 20 nV/√Hz or less, and the
       jitter budget has a 1 ps line for vref.
     - vref's level is filtered near 20 Hz and its buffer reads 5–6 nV/√Hz at 1 MHz. The
       jitter estimate by source lists vref on its own line, 0.29 to 0.30 ps in the CI job at the release run at b5a85cb.
   * - R34
     - ``integ`` holds high gear for at least 64 updates (1.28 µs) after any closure, so a
       step pair that must be in tracking gear 300 ns after closure never gives
       ``model_agreement``, and waiting for the gear makes each run 2.1 µs long.
     - High
     - The loop-state override closes straight into tracking gear. Register OVERRIDE gains a
       tracking-gear bit beside the closed bit, ``integ`` an input ``track``, and the model's
       ``integ.update`` repeats it. The bench checks the gear, slips and the accumulator's
       movement before the step rather than the lock flag.
     - Row ``model_agreement`` at tt, and a logic bench case that closes through the override
       in tracking gear.
   * - R35
     - Each step run needs its 300 ns open lead-in (1.1 µs, not 0.8), so the whole deck at tt
       comes to 3.2–3.5 µs, 51–69 CPU minutes at the step runs' rate. The model bench took
       22–26 CPU minutes a corner in the loaded CI job, before two more noise points.
     - Medium
     - The unstepped run is also the integer confirm run, the closed runs at tt run side by
       side, and the three noise points share one transient. The loop bench keeps within
       3.5 µs of whole deck at tt and 1.5 µs at the other corners, and the model bench within
       10 CPU minutes a corner.
     - CI's time and each bench's CPU time as printed in the CI job (see *Time of the CI job*
       below).

Time of the CI job
~~~~~~~~~~~~~~~~~~

R30 and R35 are judged by the CI job's wall time and by the CPU time that every bench and each of
its runs print in the job's log. The budget is 30 minutes and 260 CPU minutes in all: the loop bench
60 at tt and 20 at each other corner, the model bench 10 a corner, the spur bench 15, the block
benches 25, the logic bench 5, the flow 40, the ring configuration 5 and the faults 35. The job at
93974a6 took 30.2 minutes (23.7 for the rows, 5.1 for the faults) and 150.5 CPU minutes by its
benches' logs, against 66 minutes and 364 CPU minutes at 0024459 and 100 minutes at 5ba2b01. Every
bench came inside its share: the loop bench 36.6, 11.8 and 13.7 CPU minutes with 2.83 µs of whole
deck at tt at 514 CPU-s a µs, the model bench 4.7 to 5.3 a corner, the spur bench 13.4, the block
benches 11.8, the logic bench 2.7, the flow 23.7, the ring configuration 2.4 and the faults 19.6.
A second job at f7067dc, on the same simulated sources, read every figure the same in 33.8
minutes and 170.5 CPU minutes, with the spur bench at 15.7 against its 15. The 30 minutes are
exceeded in both, set by the loop bench's chain at tt (23.7 and 26.6 minutes of wall time), so
``signoff/pending`` (ci_time) keeps the case open with what cut the job.

Planted faults and findings
---------------------------

Four faults are planted to show that the checks catch them: F1, F2, F5 and F7. In the CI job at
93974a6 every one was caught, since a fault that is not caught fails sign-off and neither
configuration failed. The jitter estimate, the runs at the crossings of the ranges and the flow
found the other cases. Each is entered here with its state.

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
     - Aimed at row ``logic_bench``. Caught in the CI job at 93974a6: 109 failed checks.
   * - F2
     - Planted: R_p drawn as one 20 kΩ unit instead of two
       (``tests/faults/vtoi_single_rp.patch``).
     - R_p/R_d falls from 2 to 1 while the trim still sets the pump for 2, so the unity-gain
       frequency falls by about half.
     - Aimed at row ``bandwidth_low`` of the model bench, which measures the ratio in its
       V-to-I run. Caught in the CI job at 93974a6: 0.482 MHz at tt against 0.8 MHz.
   * - F3
     - Seen by the review of the first loop and left open: the ring's stages at minimum length
       and the floor filter's corner near 1 MHz. The jitter estimate by source gave 92 ps at
       tt, the stages only 3 ps of it, but the ring's input diode and the bias floor's filter
       far over their shares.
     - The ring's diode and sink went to L = 4 µm. The floor's and the DAC reference's gate
       filters went to sub-kilohertz corners with a start-up bypass. Notes *The ring's input
       diode set its phase noise* and *The bias core's flicker reached the control node*.
     - Noise bench at tt: 19 ps after the mend. Row ``jitter`` read 20.1, 20.2 and 18.4 ps at
       tt, ss_hot and ff_cold in the CI job at 5ba2b01, against 12 ps. R18, R19, R24 and R33
       carry the rest. Random jitter is an estimate from simulated sensitivities and device
       noise.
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
       ``signoff/pending``. R23 and R34 carry it.
   * - F7
     - Planted: the hold devices of the divider's fourth cell take their gate from the ratio
       pin rather than the latched bit (``tests/faults/divider_direct_release.patch``).
     - The modulator changes the pin a few ns into an output cycle, so on a 15 → 16 step the
       fourth cell starts in the middle of a cycle, and the cycles around either step come
       out short or long by 8 VCO cycles or more.
     - Aimed at row ``divider_count`` of the divider bench, which counts VCO edges in every
       output cycle (R4). Caught in the CI job at 93974a6: 54, 54 and 56 miscounts at tt,
       ss_hot and ff_cold.
   * - F8
     - Band search counted 2.56 µs after the bias's enable, and the bypass's PMOS halves
       turned off early.
     - Lock 26.3 µs at ss_hot. Sharp PMOS gates, an lvt DAC switch, BIAS 1,536 cycles.
     - Row ``lock_time_from_reset``: 14.6 µs at worst.
   * - F9
     - ``integer_fractional``'s mean phase 20 µs after a change into fractional mode.
     - 49 to 96 ps over five seeds. High gear now holds 512 updates after a fractional feed-forward.
     - ``logic_bench`` met; −13.4 to 6.7 ps over seeds 1 to 5.
