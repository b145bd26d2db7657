# ngspice traps met in the bbpd bench

- `>` and `<` in a `.control` expression are shell redirections. `if step > 1` wrote a file named
  `1` and the comparison never happened. Use `gt` and `lt`.
- `meas` in `.control` prints `name = value`, which sign-off reads as a figure. The bench reads
  `late` as the mean over a 1 ns window (`mean(v(late)*win)/mean(win)`) and checks that the window
  holds samples, so no stale value can stand in for a missing run.
- Every `tran` makes a new current plot, and vectors made by `let` in the old one vanish from view.
  The bisection keeps its state in the const plot (`setplot const` after each step).
- With the bracket centred on zero, the first midpoint put the ref and div edges on the same
  breakpoint to within rounding, and the run stopped with "timestep too small". The bracket is now
  -301.3 to +298.7 ps.
- `signoff sim` runs every mismatch sample of the row unless given `--samples 0`, and runs them side
  by side unless given `-j`.
