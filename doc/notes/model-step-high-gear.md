# Model's phase step after integ was pipelined

With `integ` pipelined for setup, a detector decision reaches the DAC three updates after its edge
instead of one. The loop bench at tt then read model_agreement at 23 % against 20 % (11.4 % before),
under `signoff sim` at 5114111 and again in the CI job at 5ba2b01.

The two step runs of the whole transistor deck start 300 ps from the lock point, close, and step
the reference by 200 ps 15 updates later, so the integral path is still in high gear. In both
runs the detector turned early two cycles before the step and stayed early for the next 39 cycles,
so both took the same integral steps and their difference is the proportional path's response
alone: it settles from -200 ps without overshoot. The model's two runs decide differently around
the step, and the larger integral delay turns that into an overshoot of +42 ps (+14 ps before the
pipeline). The model also takes 14 ps off the step in the first cycle where the transistors take 4.

The row asks for a step started in lock, where the low gear moves the integral path by a few kHz
in 1 µs. Holding the integral path from the step in both the runs and the model (integ's freeze),
or stepping after the gear has dropped, would compare what the row describes. Neither is built, so
the row stays on the pending list.
