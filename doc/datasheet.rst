Purtick datasheet
=================

Purtick is a fractional-N clock generator for a SKY130 system on chip. It multiplies a 50 MHz
reference by N = 16.0 to 20.0 in steps of 2^-20 and delivers 0.8 to 1.0 GHz at 1.8 V. The loop is a
hybrid. A tristate PFD and a charge pump drive the proportional path, whose gain is a resistor ratio
times the pump current, and a bang-bang detector drives a digital integral path that steers a
10-bit current DAC. Both currents meet at the control node of a three-stage ring with a 4-bit MIM
band bank. Before the loop closes, the logic measures the ring's gain with counts at two DAC codes
and sets the pump current from it, so the bandwidth stays near 1 MHz over process, voltage and
temperature. A frequency monitor counts a divide-by-16 tap against the reference and flags a count
outside a programmed window.

The IP comes as two tops. ``purtick_analog`` is a SPICE subcircuit of the analog blocks with a
driver for every bit that comes from the logic. ``purtick_logic`` is the
SystemVerilog sequencer, integral path, modulator, lock detector, monitor and APB3 register block.
Every figure in this datasheet comes from simulation, of the schematic, of the drawn ring's
extraction or of the model.

Block diagram
-------------

.. code-block:: text

                ┌─────┐ up,dn ┌──────┐ vp ┌─────────────┐ i_p
    ref_clk ──┬►│ pfd ├──────►│  cp  ├───►│ vtoi  Rp/Rd ├─────┐
    50 MHz    │ └──▲──┘       └──▲───┘    └─────────────┘     │ ictl ┌───────────┐ vco ┌────────┐
              │    │        cp_trim[4:0]                      ├─────►│ ring      ├──┬─►│ outbuf ├─► clk_out
              │ ┌──┴───┐ late  ┌─────────────────┐ dac[9:0] ┌─┴───┐  │ band[3:0] │  │  └────────┘   200 fF
              └►│ bbpd ├──────►│ logic (SV)      ├─────────►│ dac │  └───────────┘  │
                └──▲───┘       │ integ  mash111  │          └─────┘                 │
                   │           │ seq  lockdet    │ ratio[4:0] ┌─────────┐           │
                   ├───────────┤ monitor  regs   ├───────────►│ divider │◄──────────┤
                   │  div_clk  └────────▲────────┘            │ 8 … 31  │           │
                   └────────────────────┼─────────────────────┤         │           │
                                        │ tap_clk  ┌─────┐    └─────────┘           │
                                        └──────────┤ tap │◄─────────────────────────┘
                                                   │ ÷16 │
        bias (constant-gm) feeds cp, dac,          └─────┘
        vtoi and the ring's floor current

The ring sinks the sum of three currents into its input diode, about 1 mA in lock: the bias's
600 µA floor, the V-to-I stage's output and the DAC's. Its sink passes 34/48 of that current to the
stages. A higher band code removes MIM load, and band 15 is the bank off and
the highest frequency. The divider is a chain of four 2/3 cells with range extension (8 to 31). A
MASH-1-1-1 modulator adds −3 to +4 to N_INT at each update in fractional mode, so the divider sees
13 to 24. The PFD and the detector both compare the rising edges of ref_clk and div_clk.

Pins
----

Analog top
~~~~~~~~~~

``purtick_analog`` takes every digital input inverted and restores it with an inverter of its own,
so each block sees a real gate's edge. The SoC drives ``code_n`` with the complement of the logic's
``dac_code``, and likewise for the ratio, trim, band and enables. Buses are listed most significant
bit first. An input of the div_clk domain must reach its pin within 3 ns of the rising div_clk edge.

.. generated: analog_pins by doc/datasheet.py from spice/purtick_analog.spice; edits here are overwritten

.. list-table::
   :header-rows: 1
   :widths: 18 10 10 50

   * - Pin
     - Direction
     - Domain
     - Meaning
   * - ``vdd``
     - supply
     -
     - 1.8 V supply
   * - ``vss``
     - supply
     -
     - ground
   * - ``ref_clk``
     - input
     -
     - 50 MHz reference
   * - ``code_n[9:0]``
     - input
     - div_clk
     - DAC code, inverted
   * - ``ratio_n[4:0]``
     - input
     - div_clk
     - divider ratio, inverted, taken once per divider cycle
   * - ``trim_n[4:0]``
     - input
     - ref_clk
     - pump current in 6 µA steps, inverted
   * - ``band_n[3:0]``
     - input
     - ref_clk
     - band of the MIM bank, inverted (15 is the bank off)
   * - ``pfd_en_n``
     - input
     - div_clk
     - low enables the PFD and pump, high holds up and dn low
   * - ``en_n``
     - input
     - ref_clk
     - low enables the bias and the ring, driven from bias_en through an inverter
   * - ``outbuf_en_n``
     - input
     - ref_clk
     - low enables the output buffer, high holds clk_out low
   * - ``div_clk``
     - output
     -
     - divider output, to the logic
   * - ``late``
     - output
     - div_clk
     - detector decision, high when the divider edge is late
   * - ``tap_clk``
     - output
     -
     - VCO divided by 16, to the monitor
   * - ``clk_out``
     - output
     -
     - output clock, for a load of 200 fF

.. end generated: analog_pins

Logic top
~~~~~~~~~

``purtick_logic`` runs on three clocks. ref_clk clocks the sequencer, calibration, lock detector,
monitor control and registers, div_clk clocks the integral path and the modulator, and tap_clk
clocks the monitor's counter. ref_clk and div_clk are phase-locked with coincident edges, so every
multi-bit setting crosses between them through a hold register and a toggle handshake, and only
single bits go through two-flop synchronisers. The first flop of those synchronisers goes
metastable in normal operation, and static timing must treat the paths into them as false.

.. generated: logic_pins by doc/datasheet.py from rtl/purtick_logic.sv; edits here are overwritten

.. list-table::
   :header-rows: 1
   :widths: 18 10 10 50

   * - Pin
     - Direction
     - Domain
     - Meaning
   * - ``ref_clk``
     - input
     -
     - 50 MHz reference, clock of the sequencer, monitor and registers
   * - ``rst_n``
     - input
     - async
     - reset, asserted asynchronously and released in each clock domain
   * - ``div_clk``
     - input
     -
     - divider output, clock of the integral path and the modulator
   * - ``tap_clk``
     - input
     -
     - VCO divided by 16, counted by the monitor
   * - ``late``
     - input
     - div_clk
     - detector decision
   * - ``psel``
     - input
     - ref_clk
     - APB3 select
   * - ``penable``
     - input
     - ref_clk
     - APB3 enable
   * - ``pwrite``
     - input
     - ref_clk
     - APB3 write
   * - ``paddr[7:0]``
     - input
     - ref_clk
     - APB3 byte address
   * - ``pwdata[31:0]``
     - input
     - ref_clk
     - APB3 write data
   * - ``prdata[31:0]``
     - output
     - ref_clk
     - APB3 read data
   * - ``pready``
     - output
     - ref_clk
     - APB3 ready, always high
   * - ``pslverr``
     - output
     - ref_clk
     - APB3 error for an unmapped or unaligned address or a refused write
   * - ``bias_en``
     - output
     - ref_clk
     - bias on, from the first cycle after enable, to en_n through an inverter
   * - ``ring_en``
     - output
     - ref_clk
     - ring on, 1,536 cycles after the bias
   * - ``pfd_en``
     - output
     - div_clk
     - PFD and pump on, from the update that closes the loop
   * - ``outbuf_en``
     - output
     - ref_clk
     - output buffer on, with lock or CONTROL.output_force
   * - ``band[3:0]``
     - output
     - ref_clk
     - band of the MIM bank
   * - ``dac_code[9:0]``
     - output
     - div_clk
     - DAC code of the integral path
   * - ``cp_trim[4:0]``
     - output
     - ref_clk
     - pump current in 6 µA steps (4 to 31)
   * - ``ratio[4:0]``
     - output
     - div_clk
     - divider ratio from the modulator
   * - ``lock``
     - output
     - ref_clk
     - lock flag, as STATUS.lock
   * - ``cal_error``
     - output
     - ref_clk
     - calibration failed, as STATUS.cal_error
   * - ``monitor_flag``
     - output
     - ref_clk
     - frequency outside the monitor window, as STATUS.monitor_flag

.. end generated: logic_pins

Connecting the two
~~~~~~~~~~~~~~~~~~

The logic's ``dac_code``, ``ratio``, ``cp_trim``, ``band``, ``pfd_en`` and ``outbuf_en`` drive
``code_n``, ``ratio_n``, ``trim_n``, ``band_n``, ``pfd_en_n`` and ``outbuf_en_n`` through inverters,
and ``div_clk``, ``late`` and ``tap_clk`` return from the analog top. The analog top has one enable,
``en_n``, for the bias and the ring, while the logic has ``bias_en`` and ``ring_en``. ``en_n``
must be driven from ``bias_en`` through an inverter, so that the logic's wait of 1,536 cycles in
BIAS covers the bias's start-up before band search counts. ``en_n`` must stay high until vdd is
within range, which driving it from ``bias_en`` does while ``rst_n`` is held. The output buffer
has its own enable, so ``clk_out`` stays low until the loop is locked (or until
CONTROL.output_force is set) and never carries the band search.

No simulation joins the two tops in this form. The model bench's start-ups from reset come
closest: the logic runs around the model, whose control current and pump current follow a
transistor run of the bias, DAC, V-to-I and pump started by ``en_n`` at the same corner (the
``lock_time_from_reset`` row). The transistor loop bench holds ``en_n`` and ``outbuf_en_n`` low
from its start, since its runs start at the lock point, and co-simulates only the integral path
and the modulator.

Registers
---------

The register block is an APB3 slave on ref_clk with byte addresses and no wait states. pslverr is
raised for an unmapped or unaligned address, a write to DAC_CODE, MONITOR_COUNT or CALIBRATION, an
N_INT outside 11 to 27 and a MONITOR_GATE outside 64 to 2,048. A refused write leaves the register
unchanged. STATUS takes writes, and only a 1 in monitor_flag acts. The table below is generated from
the register map that the RTL tests use.

.. generated: registers by doc/datasheet.py from rtl/registers.py; edits here are overwritten

.. list-table::
   :header-rows: 1
   :widths: 8 16 14 8 8 8 38

   * - Address
     - Register
     - Field
     - Bits
     - Reset
     - Access
     - Meaning
   * - 0x00
     - CONTROL
     - enable
     - [0]
     - 1
     - rw
     - runs the IP, and low turns the bias, ring and PFD off
   * - 0x00
     - CONTROL
     - frac_mode
     - [1]
     - 0
     - rw
     - fractional mode, N = N_INT + FRAC/2^20; every write of CONTROL loads N_INT and FRAC
   * - 0x00
     - CONTROL
     - start
     - [2]
     - 0
     - rw
     - write 1 to restart at band search, reads 0
   * - 0x00
     - CONTROL
     - override_band
     - [4]
     - 0
     - rw
     - band from OVERRIDE.band
   * - 0x00
     - CONTROL
     - override_dac
     - [5]
     - 0
     - rw
     - preset of the integral path from OVERRIDE_DAC
   * - 0x00
     - CONTROL
     - override_trim
     - [6]
     - 0
     - rw
     - cp_trim and k_I from OVERRIDE
   * - 0x00
     - CONTROL
     - override_loop
     - [7]
     - 0
     - rw
     - loop state from OVERRIDE.loop_closed and OVERRIDE.tracking_gear
   * - 0x00
     - CONTROL
     - output_force
     - [8]
     - 0
     - rw
     - output buffer on before lock
   * - 0x04
     - N_INT
     - n_int
     - [4:0]
     - 18
     - rw
     - integer part of N, writes of 11 to 27, taken with FRAC at the next write of CONTROL
   * - 0x08
     - FRAC
     - frac
     - [19:0]
     - 0
     - rw
     - fractional part of N in units of 2^-20, taken with N_INT at the next write of CONTROL
   * - 0x0C
     - OVERRIDE
     - band
     - [3:0]
     - 8
     - rw
     - band
   * - 0x0C
     - OVERRIDE
     - cp_trim
     - [12:8]
     - 12
     - rw
     - pump current in 6 µA steps
   * - 0x0C
     - OVERRIDE
     - k_i
     - [23:16]
     - 13
     - rw
     - integral step
   * - 0x0C
     - OVERRIDE
     - loop_closed
     - [24]
     - 0
     - rw
     - loop closed
   * - 0x0C
     - OVERRIDE
     - tracking_gear
     - [25]
     - 0
     - rw
     - close in tracking gear; set at least one update before loop_closed
   * - 0x10
     - OVERRIDE_DAC
     - dac_code
     - [9:0]
     - 512
     - rw
     - DAC preset
   * - 0x14
     - LOCK_THRESHOLDS
     - r_lock
     - [9:0]
     - 64
     - rw
     - longest run of equal decisions in a clean interval
   * - 0x14
     - LOCK_THRESHOLDS
     - r_loss
     - [25:16]
     - 256
     - rw
     - run of equal decisions that is a loss of lock
   * - 0x18
     - MONITOR_GATE
     - gate
     - [11:0]
     - 2048
     - rw
     - gate in reference cycles, writes of 64 to 2,048
   * - 0x1C
     - MONITOR_WINDOW
     - low
     - [13:0]
     - 0
     - rw
     - lowest count in the window, inclusive
   * - 0x1C
     - MONITOR_WINDOW
     - high
     - [29:16]
     - 16383
     - rw
     - highest count in the window, inclusive
   * - 0x20
     - STATUS
     - lock
     - [0]
     - 0
     - ro
     - locked
   * - 0x20
     - STATUS
     - cal_error
     - [1]
     - 0
     - ro
     - calibration failed, loop open
   * - 0x20
     - STATUS
     - monitor_flag
     - [2]
     - 0
     - ro, w1c
     - a count left the window or the tap stopped (sticky)
   * - 0x20
     - STATUS
     - gear_high
     - [3]
     - 0
     - ro
     - integral path at acquisition gain
   * - 0x20
     - STATUS
     - state
     - [7:4]
     - 0
     - ro
     - sequencer state
   * - 0x20
     - STATUS
     - band
     - [11:8]
     - 8
     - ro
     - band in force
   * - 0x20
     - STATUS
     - cp_trim
     - [20:16]
     - 12
     - ro
     - cp_trim in force
   * - 0x20
     - STATUS
     - k_i
     - [31:24]
     - 13
     - ro
     - k_I in force
   * - 0x24
     - DAC_CODE
     - dac_code
     - [9:0]
     - 0
     - ro
     - DAC code, read back every 64 divider cycles
   * - 0x28
     - MONITOR_COUNT
     - count
     - [13:0]
     - 0
     - ro
     - last completed count
   * - 0x28
     - MONITOR_COUNT
     - measurements
     - [23:16]
     - 0
     - ro
     - completed counts, wrapping
   * - 0x2C
     - CALIBRATION
     - delta_count
     - [14:0]
     - 0
     - ro
     - count difference of the trim, two's complement
   * - 0x2C
     - CALIBRATION
     - preset
     - [25:16]
     - 512
     - ro
     - preset of the last trim

.. end generated: registers

The overrides serve bring-up. Each replaces the sequencer's value where it acts: the band, the
preset sent to the integral path, cp_trim together with k_I, and the loop state, which sets pfd_en
and closes the integral path together. The sequencer keeps running underneath, so it can still
retrim or relock while an override holds.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 50

   * - Parameter
     - Range
   * - Supply ``vdd``
     - 1.71 to 1.89 V (1.8 V ± 5 %)
   * - Temperature
     - −40 to 125 °C
   * - Reference ``ref_clk``
     - 50 MHz, rail-to-rail CMOS
   * - Output ``clk_out``
     - 0.8 to 1.0 GHz (N = 16.0 to 20.0)
   * - Load on ``clk_out``
     - 200 fF, outside the cell
   * - Register bus
     - APB3 on ref_clk

The benches drive ref_clk rail to rail through 100 Ω with 60 ps edges. The jitter estimate takes the
reference as noiseless, so the reference's own phase noise adds to it. Every row is judged at
three corners, with the kit's resistors and MIM capacitors moved to the same side as the
transistors:

.. generated: corners by doc/datasheet.py from signoff/purtick.toml, signoff/ring.toml; edits here are overwritten

.. list-table::
   :header-rows: 1
   :widths: 12 10 10 12 10 10

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors
     - MIM
   * - ``tt``
     - tt
     - 1.8 V
     - 27 °C
     - typical
     - typical
   * - ``ss_hot``
     - ss
     - 1.71 V
     - 125 °C
     - high
     - high
   * - ``ff_cold``
     - ff
     - 1.89 V
     - −40 °C
     - low
     - low

.. end generated: corners

The crossings of these ranges that the corners leave out (slow and cold, fast and hot at low supply,
passives against transistors) were run with each block's shortest bench on the drawn ring's
extraction, on commit 69cffbe (``make crossings``). The record is *Blocks at the crossings of the
ranges*, and 11 of its 140 figures are missed. At 1.71 V with the resistors low the control node's
current runs well above its design value and its sources lose headroom, so the supply pushing reads
13.6 to 52.6 %/V against 5 %/V and the band overlap 7.3 % at ss, 125 °C. The lowest frequency reads
0.826 GHz at ff, 1.71 V, 125 °C with the resistors low. It follows the floor current's growth with
low resistors rather than the supply, since at ff, 1.89 V, 125 °C with the resistors low (a hand
run, not a crossing of ``make crossings``) band 0 at DAC 0 also stays above 0.8 GHz and calibration
at N = 16 ends in ERROR. The DAC's DNL reads 1.18 LSB at code 992 at ff, 1.71 V, 125 °C, a sweep
point stopped within ngspice's default reltol (0.003 to 0.045 LSB at every crossing at reltol 1e-6,
in a partial run that wrote no record), and the
PFD's reset pulse reads 259.5 and 262.0 ps at ss, 1.71 V, −40 °C against its 150 to 250 ps budget.

Start-up and relock
-------------------

``rst_n`` is released once vdd is within range. Each clock domain leaves reset on the second edge
of its own clock, so the div_clk and tap_clk domains follow once the ring runs. CONTROL.enable
resets to 1, and the IP therefore starts by itself at N = 18 in integer mode (0.9 GHz). The
sequencer steps through the states below, which software reads in STATUS.state. The loop stays
open, with pfd_en low, through band search and trim, so that the counts see a free ring.

.. generated: states by doc/datasheet.py from rtl/registers.py; edits here are overwritten

.. list-table::
   :header-rows: 1
   :widths: 10 10 12 60

   * - STATUS.state
     - State
     - Cycles
     - Action
   * - 0
     - OFF
     -
     - CONTROL.enable is low. Bias, ring and PFD are off.
   * - 1
     - BIAS
     - 1,536
     - The bias starts, and its filters are bypassed until they follow their diodes.
   * - 2
     - RING
     - 32
     - The ring starts in band 8 with the DAC at 512 and the loop open.
   * - 3
     - BAND
     - 464 or more
     - Band search, four counts of 64 cycles and one of 128.
   * - 4
     - TRIM
     - 572 or more
     - Counts of 256 cycles at codes 256 and 768, then cp_trim, k_I and the preset. Once more in the neighbour band if the preset is outside 64 to 959.
   * - 5
     - CLOSE
     - a few
     - The preset is sent, then the loop is closed.
   * - 6
     - CLOSED
     -
     - Acquisition at high gear, then tracking. The lock detector runs.
   * - 7
     - RETRIM
     - about 40
     - New cp_trim, k_I and feed-forward for a change of N.
   * - 8
     - ERROR
     -
     - Calibration failed. The loop is open and lock is never raised.

.. end generated: states

Band search counts the tap over 64 reference cycles at bands 8, then ±4, ±2 and ±1, moving toward
the target, and then counts the neighbour across the target over 128 cycles and keeps the band whose
count is nearer. The trim counts at DAC codes 256 and 768 over 256 cycles each, each count starting
16 cycles after its band or code change. From the count difference ΔC it sets cp_trim, k_I and the
preset by interpolation, and the results are readable in STATUS and CALIBRATION. The sequencer then
sends the preset with the loop open and closes it. The integral path starts at acquisition gain
(k_I times 16) and drops to tracking gain when ``late`` first reverses after 64 updates.

Lock is raised after four clean intervals of 64 divider cycles once the integral path has left
acquisition gain. An interval is clean when the divider and reference edges have not slipped
against each other by more than one and no run of equal ``late`` decisions exceeds
LOCK_THRESHOLDS.r_lock. The row ``lock_time`` in the electrical table measures the model from the
end of band search until the frequency stays within 100 ppm, so it includes the trim. The own row
``lock_time_from_reset`` measures the same from reset, with the model's control and pump currents
following a transistor start-up of the bias from ``en_n``, and read 14.4 to 14.7 µs at the three
corners under ``signoff sim`` at c1296be. In the logic bench's start-up cases at c1296be the flag
followed 6.7 to 8.7 µs after lock, 21.4 to 23.9 µs after band search and roughly 63 µs after
reset.

Once the integral path has left acquisition gain, a slip or a run of equal decisions longer than
LOCK_THRESHOLDS.r_loss is a loss of lock. So is a div_clk that stops for 256 reference cycles. A
sustained frequency error of relative size ε from lock is a slip once the divider has moved one or
two cycles against the reference, which of the two depending on the phase at which the lock
detector took its reference marker. STATUS.lock therefore falls between 1/ε + 2 and about
2/ε + 67 reference cycles after the error starts, 10.0 to 21.3 µs at 0.2 %. A loss clears
STATUS.lock and restarts at band search at the requested N, with the loop open, band 8
and the DAC at 512. A write of 1 to CONTROL.start does the same at any time after band search has
begun.

The sequencer enters ERROR when the count difference is zero or negative, when cp_trim falls
outside 4 to 31, when the preset falls outside 64 to 959 both in the chosen band and in its
neighbour toward the target, or when a setting sent to the div_clk domain is not taken within 255
reference cycles (a ring that does not run). STATUS.cal_error and the ``cal_error`` pin are then
high, the loop stays open and lock is never raised. CONTROL.start, or clearing and setting
CONTROL.enable, leaves ERROR.

Programming the frequency
-------------------------

The output is f_ref · N. In integer mode (CONTROL.frac_mode = 0) N is N_INT and FRAC is ignored.
In fractional mode N = N_INT + FRAC/2^20, a step of about 48 Hz. The register takes N_INT from 11
to 27, because the modulator adds −3 to +4 and the divider covers 8 to 31, but only N = 16.0 to
20.0 is specified and verified.

To find the settings we divide the target by 50 MHz, take the integer part as N_INT and round the
rest times 2^20 to FRAC. For 0.819 GHz, N = 16.38, so N_INT = 16 and FRAC = round(0.38 · 1,048,576)
= round(398,458.88) = 398,459, with frac_mode set. For 0.9 GHz, N = 18 is whole, so N_INT = 18
with frac_mode clear, which is the reset state. Integer mode is the better choice whenever N is
whole, because in fractional mode the modulator's dither reaches the detector and the jitter and
spurs grow (rows ``fractional_jitter`` and ``fractional_spur``).

.. generated: programming by doc/datasheet.py from rtl/registers.py; edits here are overwritten

.. list-table::
   :header-rows: 1
   :widths: 10 8 8 18 10 18 12

   * - Output
     - N
     - N_INT
     - FRAC
     - frac_mode
     - Frequency set
     - Error
   * - 0.8 GHz
     - 16
     - 16
     - 0
     - 0
     - 800.000000 MHz
     - 0
   * - 0.819 GHz
     - 16.38
     - 16
     - 398459 (0x6147B)
     - 1
     - 819.000006 MHz
     - +0.007 ppm
   * - 0.9 GHz
     - 18
     - 18
     - 0
     - 0
     - 900.000000 MHz
     - 0
   * - 0.9125 GHz
     - 18.25
     - 18
     - 262144 (0x40000)
     - 1
     - 912.500000 MHz
     - 0
   * - 1.0 GHz
     - 20
     - 20
     - 0
     - 0
     - 1000.000000 MHz
     - 0

.. end generated: programming

N_INT and FRAC are buffered, and every write of CONTROL loads both into the ratio in force with
that write's frac_mode, so a new N is one change whatever order the two registers are written in.
With the loop closed, a write of CONTROL that changes N or the mode is a change of N. The sequencer recomputes cp_trim and k_I for the new N from the stored
count difference ΔC and feeds the DAC forward by ΔN · 8192/ΔC LSB. When the DAC code after that
step stays inside 64 to 959 and cp_trim inside 4 to 31, the new ratio, k_I and feed-forward act at
one divider update and the lock flag stays up. Otherwise the IP relocks through band search at the
new N and the lock flag falls until it locks again. On a ring where ΔC reads 28, one unit of N
moves the code by about 293 LSB, so a step of up to about one unit retrims from a code near the
middle, and a larger one relocks. A retrim raises the acquisition gain again. It drops after 64
updates at the first reversal of ``late``, or after 512 updates (10.2 µs) when the new ratio is in
fractional mode, where ``late`` follows the modulator's dither. Loss of lock is not judged until
then.

For example, to go from 0.9 GHz to 0.905 GHz (N = 18.1) we write FRAC = 104,858, which waits in
its buffer, and then CONTROL = 0x3 (enable and frac_mode). That is one change of N, with a
feed-forward of about 29 LSB, and the loop retrims without losing lock. The sequencer judges the
feed-forward against 64 to 959 on a DAC code read back after its last feed-forward took effect.

To go from 0.9 GHz to 0.819 GHz, the step is too large to retrim. We write FRAC = 398,459 and
N_INT = 16, which wait in their buffers, then CONTROL = 0x7 (enable, frac_mode and start). The start restarts band search at N = 16.38 in
fractional mode, whatever the first two writes had begun.

Frequency monitor
-----------------

The monitor counts tap_clk, the VCO divided by 16, over a gate of MONITOR_GATE reference cycles. A
reading is within one count of f_vco · G/(16 · f_ref), for example 2,304 at 0.9 GHz over 2,048
cycles. Whenever the ring runs, the monitor counts back to back, puts each completed count in
MONITOR_COUNT.count and advances MONITOR_COUNT.measurements. Band search and trim take their own
counts of 64, 128 and 256 cycles, which cut a periodic count short, and a count cut short is
neither reported nor compared. In practice the window is judged from the preset on.

Each count is compared with MONITOR_WINDOW, whose limits are inclusive. A count outside sets
monitor_flag, which is both the pin and STATUS.monitor_flag. The flag is sticky. It stays set after
the frequency comes back and is cleared by writing 1 to STATUS.monitor_flag. A cause that is still
present sets it again, a stopped tap at once and a count outside the window at the end of its gate.
The reset window (0 to 16,383) never flags.

If tap_clk stops for 64 reference cycles, the count reads zero and the flag is set 64 to 68
reference cycles after the tap's activity bit last changed. A ring that stops also stops div_clk,
and lock falls after 256 reference cycles without a divider marker.

The window for an output frequency is its reading with a margin on either side. The table below uses
±0.5 % over the reset gate of 2,048 cycles, well outside the reading error.

.. generated: monitor by doc/datasheet.py from rtl/registers.py; edits here are overwritten

.. list-table::
   :header-rows: 1
   :widths: 12 12 10 10 16

   * - Output
     - Nominal count
     - low
     - high
     - MONITOR_WINDOW
   * - 0.8 GHz
     - 2048
     - 2037
     - 2059
     - 0x080B07F5
   * - 0.819 GHz
     - 2096.64
     - 2086
     - 2108
     - 0x083C0826
   * - 0.9 GHz
     - 2304
     - 2292
     - 2316
     - 0x090C08F4
   * - 1.0 GHz
     - 2560
     - 2547
     - 2573
     - 0x0A0D09F3

.. end generated: monitor

Each count is compared with the window latched when its gate began, so a new window or gate acts
from the next gate. A new gate needs a new window, and the two writes may straddle a gate start. To
avoid a false flag we open the window first (low 0, high 16,383), write the gate and then the new
window. After a change of N we write the new window and clear the flag once a whole count has
passed.

Electrical characteristics
--------------------------

The table gives every row of the specification and the project's own rows at every corner, each
with its limit from the locked limits of the sign-off configurations. A figure is the worst at its
corner, and for a sampled row the worst mismatch sample at tt. A bold figure misses its limit. An
empty cell is a corner at which the row is not judged, and a figure in parentheses is printed there
but not judged. "Not run" means that the record holds no figure for the row at a judged corner.
Stretch rows gate nothing. The source tells whether a figure comes from the schematic, the
schematic with the drawn ring's extraction in place of the ring's schematic, the extraction alone or
the model. Every bench whose netlist holds the ring simulates its extraction. The settling run's
ring is an event model whose curve is fitted to the extracted ring at that corner. The model takes
its parameters from block simulations of the same netlists in the same run at the same corner.

.. generated: electrical by doc/datasheet.py from doc/results/signoff_values.csv (commit b5a85cb, 2026-12-22) and the limits of signoff/purtick.toml, signoff/ring.toml; edits here are overwritten

Generated by ``doc/datasheet.py`` from ``doc/results/signoff_values.csv``, the figures of the release run (signoff run --release on both configurations in the project's tree, beside make crossings), in which every row was met at every corner and both configurations ended SIGNOFF PASS at commit b5a85cb (2026-12-22). The record holds no figure for ``lock_time_from_reset``.

.. list-table::
   :header-rows: 1
   :widths: 30 10 7 7 7 12 16 16

   * - Row
     - Limit
     - tt
     - ss_hot
     - ff_cold
     - Status
     - Source
     - Bench and run
   * - ``power``: supply power, locked at 0.9 GHz
     - ≤ 14 mW
     - 6.69
     -
     -
     - met
     - schematic with the extracted ring
     - loop bench, int_step_0
   * - ``loop_lock_typical``: N = 18, largest 1 µs frequency error in the last 2 µs
     - ≤ 100 ppm
     - 19.9
     -
     -
     - met
     - schematic with the extracted ring's fitted curve
     - loop bench, int_settle
   * - ``loop_lock_corners``: the same at every corner
     - ≤ 100 ppm
     - 19.9
     - 5.24
     - 17.8
     - met
     - schematic with the extracted ring's fitted curve
     - loop bench, int_settle
   * - ``loop_transistor_count``: divider cycles miscounted, whole deck started in lock
     - 0
     - 0
     - 0
     - 0
     - met
     - schematic with the extracted ring
     - loop bench, int_confirm, at tt int_step_0 and frac_confirm
   * - ``loop_transistor_correction``: runs pushed the wrong way, whole deck
     - 0
     - 0
     - 0
     - 0
     - met
     - schematic with the extracted ring
     - loop bench, int_confirm, at tt int_step_0 and frac_confirm
   * - ``loop_fractional_lock``: N = 16.38, largest 1 µs frequency error in the last 2 µs
     - ≤ 100 ppm
     - 36.7
     -
     -
     - met
     - schematic with the extracted ring's fitted curve
     - loop bench, frac_settle
   * - ``loop_phase_error``: N = 18, mean edge offset over the last 2 µs
     - ≤ 80 ps
     - 39.9
     -
     -
     - met
     - schematic with the extracted ring's fitted curve
     - loop bench, int_settle
   * - ``model_agreement``: model against the whole deck on a 200 ps step
     - ≤ 20 %
     - 7.93
     -
     -
     - met
     - model and schematic with the extracted ring
     - loop bench, int_step_0 and int_step_200
   * - ``model_acquisition``: model against the settling run's DAC code
     - ≤ 20 %
     - 12.5
     - 16.3
     - 12.7
     - met
     - model and schematic with the extracted ring's fitted curve
     - loop bench, int_settle, at tt frac_settle too
   * - ``flow_setup``: worst setup slack, slow and fast corners, 5 % derate
     - ≥ 0 ns
     - 0.286
     -
     -
     - met
     - routed logic
     - flow bench
   * - ``flow_hold``: worst hold slack, slow and fast corners, 5 % derate
     - ≥ 0 ns
     - 0.0954
     -
     -
     - met
     - routed logic
     - flow bench
   * - ``flow_routing``: routing violations
     - 0
     - 0
     -
     -
     - met
     - routed logic
     - flow bench
   * - ``flow_antenna``: antenna violations
     - 0
     - 0
     -
     -
     - met
     - routed logic
     - flow bench
   * - ``bandwidth_low``: least unity-gain frequency after trim, N = 16 to 20
     - ≥ 0.8 MHz
     - 0.944
     - 1.03
     - 0.905
     - met
     - model, parameters from the schematic with the extracted ring
     - model bench
   * - ``bandwidth_high``: greatest unity-gain frequency after trim, N = 16 to 20
     - ≤ 1.25 MHz
     - 1.02
     - 1.12
     - 1.01
     - met
     - model, parameters from the schematic with the extracted ring
     - model bench
   * - ``phase_margin``: least phase margin after trim, N = 16 to 20
     - ≥ 50°
     - 55.8
     - 55.9
     - 58.8
     - met
     - model, parameters from the schematic with the extracted ring
     - model bench
   * - ``lock_time``: end of band search to 100 ppm, real logic
     - ≤ 20 µs
     - 15.0
     - 14.0
     - 14.8
     - met
     - model, parameters from the schematic with the extracted ring
     - model bench
   * - ``jitter``: integer jitter, 10 kHz to 25 MHz, worst N (estimate)
     - ≤ 12 ps rms
     - 6.67
     - 6.49
     - 7.08
     - met
     - model, parameters from the schematic with the extracted ring
     - model bench
   * - ``ref_spur``: reference spur at lock, worst mismatch sample (10 samples)
     - ≤ −35 dBc
     - −60.5
     -
     -
     - met
     - schematic with the extracted ring
     - spur bench
   * - ``tuning_low``: lowest frequency, band 0, DAC 0
     - ≤ 0.8 GHz
     - 0.476
     - 0.430
     - 0.566
     - met
     - schematic with the extracted ring
     - vco bench
   * - ``tuning_high``: highest frequency, band 15, DAC 1023
     - ≥ 1 GHz
     - 1.74
     - 1.66
     - 1.92
     - met
     - schematic with the extracted ring
     - vco bench
   * - ``band_overlap``: least overlap of adjacent bands
     - ≥ 20 %
     - 39.2
     - 29.7
     - 46.5
     - met
     - schematic with the extracted ring
     - vco bench
   * - ``static_phase_error``: detector offset, worst mismatch sample (30 samples)
     - ≤ 80 ps
     - 7.97
     -
     -
     - met
     - schematic
     - detector bench
   * - ``tap_low``: VCO cycles per tap cycle at 1.0 GHz, fewest
     - ≥ 16
     - 16
     - 16
     - 16
     - met
     - schematic
     - tap bench
   * - ``tap_high``: VCO cycles per tap cycle at 1.0 GHz, most
     - ≤ 16
     - 16
     - 16
     - 16
     - met
     - schematic
     - tap bench
   * - ``monitor_accuracy``: monitor error, 0.8 to 1.0 GHz, 2,048-cycle gate
     - ≤ 0.1 %
     - 0.0227
     -
     -
     - met
     - RTL around the model
     - logic bench
   * - ``logic_bench``: failed checks of the logic bench
     - 0
     - 0
     -
     -
     - met
     - RTL around the model
     - logic bench
   * - ``logic_reset``: outputs unknown after reset (Icarus)
     - 0
     - 0
     -
     -
     - met
     - RTL around the model
     - logic bench
   * - ``fractional_jitter``: fractional jitter, worst N (estimate)
     - ≤ 55 ps rms
     - 30.6
     - 28.4
     - 36.8
     - met (stretch)
     - model, parameters from the schematic with the extracted ring
     - model bench
   * - ``fractional_spur``: largest fractional spur, worst N
     - ≤ −35 dBc
     - −39.5
     - −40.7
     - −37.5
     - met (stretch)
     - model, parameters from the schematic with the extracted ring
     - model bench
   * - ``divider_count``: divider miscounts at 1.15 GHz, ratios 13 to 24
     - 0
     - 0
     - 0
     - 0
     - met
     - schematic
     - divider bench
   * - ``static_phase_error_corners``: detector offset, nominal devices
     - ≤ 80 ps
     - 2.34
     - 9.84
     - 1.41
     - met
     - schematic
     - detector bench
   * - ``supply_pushing``: open-loop frequency against vdd at the lock point of N = 18
     - ≤ 5 %/V
     - 0.304
     - 3.78
     - 0.512
     - met
     - schematic with the extracted ring
     - vco bench
   * - ``lock_time_from_reset``: end of band search to 100 ppm from reset, the bias started by en_n, N = 16, 18 and 20
     - ≤ 20 µs
     - not run
     - not run
     - not run
     - not run
     - model
     - model bench
   * - ``dac_dnl``: DAC DNL around the major carries, worst mismatch sample (10 samples)
     - ≤ 0.5 LSB
     - 0.274
     -
     -
     - met
     - schematic with the extracted ring
     - DAC bench
   * - ``ring_band_overlap``: band overlap of the ring alone over the loop's current range
     - ≥ 20 %
     - 76.4
     - 74.1
     - 79.1
     - met
     - extracted ring
     - ring bench
   * - ``plate_drift``: band 15 frequency drift from 0.5 to 2.5 µs after a start
     - ≤ 0.05 %
     - 0.0168
     -
     -
     - met
     - extracted ring
     - ring drift bench

.. end generated: electrical

Random jitter is an estimate from simulated sensitivities and device noise. ngspice has no periodic
noise analysis and its devices are silent in transient, so the ring's impulse sensitivity comes from
charge kicks in one transient with ``.noise`` of its devices at frozen points of the cycle, and the
control node's current noise from ``.noise`` at the lock point, both closed around the model's loop.
No transistor run here gives random jitter. The noise runs sit at the lock points of N = 16, 18
and 20, and N = 17 and 19 take the worse neighbour. In the recorded run the integer estimate meets
its row at every corner (6.49 to 7.08 ps). At ff_cold, the worst corner, the ring gives 6.58 ps
against its 6 ps share and the control node 2.24 ps against its 3 ps.

``model_agreement`` reads 7.9 % against 20 %, from the step pair of the whole transistor loop
started in lock and closed straight into tracking gear.

The loop rows come from the loop bench's two-run form. The settling run keeps the bias, DAC, V-to-I,
PFD, pump and detector as transistors with the integral path and modulator co-simulated, and
replaces the ring and divider by event models fitted at that corner. The confirm and step runs start
the whole transistor deck near lock and count every divider cycle. The lock on the whole transistor
loop from closure until settled is kept as a separate record at tt (see the lock transient below).

The flow rows now take setup and hold slack each as the worst over the slow and fast corners. In
the recorded job the flow bench still read setup at the slow corner and hold at the fast corner
alone (review case R26), so its two figures are each from one corner.

``ring_band_overlap`` belongs to the ring's own configuration, whose rows follow the main
configuration's in the same record. It simulates Magic's own extraction of the ring, a device a
finger, where the main configuration merges the parallel fingers.

Planted faults
--------------

.. generated: faults by doc/datasheet.py from signoff/purtick.toml, signoff/ring.toml; edits here are overwritten

Five faults are planted in the sign-off configurations.

.. list-table::
   :header-rows: 1
   :widths: 22 18 46 14

   * - Fault
     - Configuration
     - Change
     - Must fail
   * - ``divider_direct_release``
     - ``signoff/purtick.toml``
     - The fourth divider cell's hold follows the ratio pin rather than the latched bit, so a 15 to 16 step starts it in the middle of a cycle.
     - row ``divider_count``
   * - ``logic_slip_window``
     - ``signoff/purtick.toml``
     - The lock detector calls a slip when the edge difference leaves 0 rather than ±1.
     - row ``logic_bench``
   * - ``logic_slip_window_wide``
     - ``signoff/purtick.toml``
     - The lock detector calls a slip only when the edge difference leaves ±2 rather than ±1.
     - row ``logic_bench``
   * - ``vtoi_single_rp``
     - ``signoff/purtick.toml``
     - R_p is one unit instead of two, so R_p/R_d is 1 and the trimmed bandwidth halves.
     - row ``bandwidth_low``
   * - ``ring_switch_via``
     - ``signoff/ring.toml``
     - The via from a single-drain band switch to its plate is left out, so the plates of bits 0 and 1 float.
     - LVS

.. end generated: faults

Sign-off applies each fault's patch, rebuilds what the patch touches and reruns the check named in
the table, and the fault is caught only if that check fails. A fault in a circuit reruns its row's
bench at every corner. In the recorded CI job every fault was caught, since a fault that is not
caught fails sign-off and neither configuration failed.

Plots
-----

.. figure:: tuning_tt.png

   Ring frequency against DAC code in every band at tt, from the vco bench of the recorded run, on
   the drawn ring's extraction. The grey band is the output range.

.. figure:: lock_tt.png

   The whole transistor loop at tt, N = 18, from ``make loop`` on commit 3e467e6 with the drawn
   ring's extraction. The 1 µs frequency error stays inside 100 ppm from 1.56 µs after closure,
   and the DAC code settles at 509, 2 codes below its open-loop preset.

.. figure:: phase_noise_ff_cold.png

   Open-loop phase noise by source at ff_cold, the worst corner for integer jitter, at the lock point
   of N = 18, with each source's jitter against its share of the budget, from the model bench's noise
   records of the release run at b5a85cb. It is an estimate from simulated sensitivities and device
   noise.

Layout
------

The ring with its band bank is the one block drawn. It is placed and wired by a short KLayout
script, and every other block stays schematic. The cell is 10,292 µm² and passes DRC and LVS. Its
extraction (capacitance only, with Magic's parallel fingers merged into instances with m) is what every bench that holds the ring simulates.

.. figure:: ring_layout.png

   The drawn ring with its band bank.
