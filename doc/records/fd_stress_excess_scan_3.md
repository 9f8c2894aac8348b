# stress_excess_scan of the differential variant, attempt 3: stronger release-sense outputs

flip_free is held by an inverter of 1 um NMOS and 2 um PMOS while the gates of XNAc, XPAc, XNIb and XPIb (3 to 4 um each) swing beneath it. On top of attempt 2, the four release-sense output inverters were made three times as wide (NMOS 3 um, PMOS 6 um), to hold their nets against the kick.

Result (scratch `signoff sim` of `fd_phases` at ff_cold, working tree of commit 784e6b8 with the change): flip_free left the list, but the stack node fl_b rose to 344.6 mV (drain to gate of XKFb at 1155.8 ns), because the stronger and faster free lines now kick the stack nodes beneath them harder; phase_gap 1.929 ns. Worse than before any change, so none of the three changes was kept.

Each attempt moved the kick to the next node that a fast 3.3 V edge reaches through a wide gate, as in the single-ended macro, where more than forty nodes across the switch drivers, the bias, the OTA and the level shifters exceed 50 mV at the logic edges. `fd_scan` also carries seldrv's release sense, which the single-ended row's three attempts left at 248 to 431 mV. The row is out of reach without slowing every 3.3 V edge of the macro, and it stays printed as unmet with its best figure.
