# stress_excess_scan, attempt 3: a release sense without a stack node

The series PMOS gated by SELn was removed, so the pull-up is one weak PMOS gated by Gn and no stack node is left. `scan` then read about 350 mV at tt and ff_cold, on XPR0 and XNG0a. A scratch `scan` at tt that kept every node showed where the rest comes from: the NOR outputs slowN fall to -0.35 V as GN falls, the grant stack nodes to -0.33 V as SN falls, and past them more than forty nodes go beyond 50 mV of a rail at the logic edges, across the switch drivers, the bias, the OTA and the level shifters. A fix in seldrv alone would leave the row missed, so it is out of reach without reworking every 3.3 V edge of the macro. Runs and figures are in the switches note.

Later changes moved the figure without closing it. Keepers on the grant stack nodes, which remove the static excess of design review V8, with 10 fF on each node left 248 to 431 mV over the five corners (`signoff run signoff/foster_mux.toml` in the working tree of commit c9bec77, worst at ff_cold on the keeper of n2a); with 20 fF the ff_cold figure is 328.4 mV (switches note).
