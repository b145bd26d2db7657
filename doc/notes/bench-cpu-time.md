# Deck benches printed no CPU time

The CI budget is judged from each bench's log, and the deck benches printed nothing of their cost.
ngspice's own `rusage` looked like the answer, but on ngspice 45 both of its times are wall times.
Two copies of one deck sharing a single core each read "Total analysis time (seconds) = 22.4"
while each used 11.1 s of CPU. A figure like `cpu_s = 11` is no better, because signoff reads every
`name = number` line of a run as a figure of the bench, with or without a row for it.

We first tried `shell awk ... /proc/$PPID/stat` at the end of the control block. ngspice substitutes
`$NAME` itself ("Error: PPID: no such variable", and signoff voids a run with any ngspice error),
strips single quotes and expands braces, so the awk program arrived broken. The output of `shell`
also bypasses ngspice's buffered output and can land at the top of a log.

Fix: the last line of every deck bench's control block is
``echo cpu `python3 -c "...open('/proc/$$/stat')..."` s``. ngspice replaces `$$` with its own process
ID, runs the backquoted command and echoes its result in order, so the log ends with `cpu 10.2 s`,
the user and system time of that ngspice process. The line has no `=`, so signoff does not take it
for a figure. The spur and logic benches print their own CPU time and their children's in the same
form (`cpu 612.6 s in all, ...`), and the spur bench prints it even when it stops early.
