# The bias enabled while vdd still ramps

`en_n` is the analog top's only enable, so an integrator may tie it low. With `en_n` low through a
200 us supply ramp the bias starts while vdd is still low, its filter bypass times out before the
supply is up, and the filtered gates keep the levels they had then. In those hand runs (bias, DAC
and V-to-I as in `purtick_ictl`) the control current was 19 to 66 % below its value 60 us after
the ramp, 57 % at tt. With `en_n` raised only after the ramp the same decks start within 0.03 % at
every corner tried.

Fix: the datasheet requires `en_n` to stay high until vdd is within range, which driving it from
`bias_en` does while `rst_n` is held. The bias itself is unchanged.
