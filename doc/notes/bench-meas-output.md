# Bench printed its intermediate measures as figures

The first divider bench found each `div_clk` edge with `meas tran tedge when ...` inside a loop.
In a `.control` block ngspice prints every `meas` result as `tedge = <value>`, so the run log held
over a hundred lines of the form `name = number`, and signoff read `vco_first`, `vco_last` and
`tedge` as figures of the bench next to `miscounts`.

The fix was to send each intermediate `meas` to `/dev/null` (`meas ... > /dev/null`). The result
vector is still set, and only the bench's own figures reach the log. The tap bench follows the same
rule.

A related trap: a `meas` that fails keeps the vector's old value and voids the signoff run. The
divider bench therefore counts the rising `div_clk` edges from the waveform first and measures only
edges that exist, and a cycle the divider has not finished by the end of the run counts as a
miscount. A slow or stuck divider then gives a failing figure rather than a void run.
