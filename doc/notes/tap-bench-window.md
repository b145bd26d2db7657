# Tap bench ran out of tap edges at ff_cold

The first tap bench simulated 200 ns at 1.0 GHz and measured the 3rd to the 13th rising edge of
`tap_clk`. That is 12.5 tap cycles in all, and where the 13th edge falls depends on the state in
which the four toggle stages come up. At tt and ss_hot it fell inside the window. At ff_cold it fell
outside, the last `meas` failed and the run gave no figure, which is the intended behaviour of the
bench for a missing edge.

The fix was to simulate 240 ns, so two settling cycles plus the eleven counted edges always fit
whatever the start-up state.
