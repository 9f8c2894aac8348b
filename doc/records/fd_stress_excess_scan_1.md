# stress_excess_scan of the differential variant, attempt 1: 10 fF on every sense and stack node of phdrv

In `fd_scan` the row read 284 to 361 mV over the five corners (clean-clone CI run of commit 71ddce1), worst on the stack nodes of phdrv and on the release sense of seldrv, the same kicks at the 3.3 V logic edges as the single-ended row, whose three attempts on seldrv are recorded beside this one. `fd_phases` (phdrv behind two level shifters) shows phdrv's part alone at a fraction of the cost, so the attempts were judged there at ff_cold, the worst corner of both benches.

Before the change, a scratch `signoff sim` of `fd_phases` at ff_cold on the working tree of commit 784e6b8, with every node kept, read 310.3 mV: XNKa from drain to source at 1301.4 ns (the stack node keep_a pushed below VSS as TRACKB falls), and the release-sense nodes az_slow, si_slow and tie_slow kicked 288 to 310 mV past a rail through the gate-to-drain capacitance of their long weak PMOS when AZ, SI or TIE swing.

Attempt: a 10 fF cap_cmim from each sense node (az_slow, si_slow, flip_slow, tie_slow, and the busy nodes) and each stack node (keep_a, az_a to az_c, si_a, si_b, fl_a to fl_c, tie_a) to VSS. Result (same bench and corner, scratch copy): 267.9 mV, now on flip_free, the output of the FLIP release sense, pushed 268 mV below VSS at 852.8 ns as the phase enable falls; phase_gap rose from 0.832 to 1.769 ns and hold_flip_ns from 3.16 to 5.13 ns. The row stayed missed by more than five times its limit.
