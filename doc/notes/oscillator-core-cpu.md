# The redesigned control node doubled the cost of every oscillator run

After the control node was scaled up, a fit deck of the oscillator core took 22.4 s of CPU where the
same deck of the earlier design took 10.1 s, with the same 6,009 time points and about 22,500 Newton
iterations. The time goes into device evaluation: the bias grew from 41 to 95 transistors (cascodes,
filters, the vref level and its buffer), the DAC from 52 to 100 (unary cells and their decoder), the
pump from 20 to 47, and the ring gained 12 plate keepers. Every bench that holds the core grew with
it (the loop bench at tt from 36.6 to 87.4 CPU minutes, the spur bench from 13.4 to 48.9, the vco
bench from 3.2 to 21.3, on a loaded machine).

Not mended yet. The CI job is over the plan's 30 minutes and 260 CPU minutes, and `ci_time` in
`signoff/pending` lists the levers: fewer fit codes in the loop bench, a bias and DAC with fewer
devices (most of the bias's added devices hold static nodes), and fewer bands in the vco bench's
supply runs.
