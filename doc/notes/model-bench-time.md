# Model bench over its CPU budget

The model bench took 19 to 20 CPU minutes a corner under `signoff sim` on a machine with about
eleven processes on its eight cores, and 22 to 26 in the CI job at 5ba2b01, against 10. Half of it
went to the band table, five sweeps of the oscillator core at 95 to 130 s each. The detector's 31
bisection runs took a quarter, the impulse-sensitivity transient 130 to 190 s, and the pump runs
20 to 30 s each. The bench also ran up to four simulations at a time.

The bias, DAC and V-to-I were about three quarters of the time of every oscillator, detector and
pump run, though in those runs they only feed the ring its current or hold vref and the pump's
bias current. One operating-point run now gives their Norton equivalent at each table code (the
current into the stopped ring's input, and the output resistance from a 10 mV step of the
ammeter, 388 kΩ at mid code), and vref and the pump's bias current at mid code.

- The band sweeps run the ring from the Norton source, with en through its driver. Over the 16
  bands at code 512 (tt) the counts agreed with the oscillator core's within 8 ppm from band 3
  up. An ideal current read band 15 260 ppm fast, and an ideal en as well 400 ppm slow.
- The bisections and the pump runs hold vref and the pump's bias current. The thresholds and
  reset pulses read the same to the printed digit at tt and ff_cold, and the pump's currents the
  same at tt and within 0.02 % at ff_cold.
- The V-to-I run keeps the whole sources, since it measures them.

The noise runs were cut too (see the note on the kicks' phases): 16 kick slots instead of 40, the
gain run at 10 ps instead of 5 ps, and the ring's current taken from the control-node run. The
bench runs two simulations at a time and prints its own CPU time, with Python, the model and the
lock-time simulation.

CPU seconds, before and after, with the whole bench before taken from the process tree less the
4 s that `signoff sim` itself takes:

| corner | runs before | runs after | whole bench before | whole bench after |
|---|---|---|---|---|
| tt | 1,025 | 340 | 1,127 | 443 |
| ss_hot | 1,025 | 317 | 1,123 | 419 |
| ff_cold | 1,119 | 312 | 1,213 | 423 |

About 100 s of the whole is outside the runs: the lock-time simulation takes about 80 s, half of it
building the logic with Verilator, and the model about 20 s.
