# stress_excess_scan of the differential variant, attempt 2: 10 fF on every inner driven net of phdrv as well

Attempt 1 left the kick on the driven inner nets. On top of it, a 10 fF cap_cmim went from each of az_free, si_free, flip_free, tie_free, AZB, SIB, FLIPB, tie_b and si_keep to VSS, so every internal node of phdrv carried at least 10 fF.

Result (scratch `signoff sim` of `fd_phases` at ff_cold, working tree of commit 784e6b8 with the change): 262.3 mV, still flip_free below VSS at 852.8 ns; the stack node fl_b came next (221.5 mV, from drain to gate of XKFb as TRACK rises) and az_slow and AZB 202 to 208 mV past VDD33. Ten femtofarads take only a few tens of millivolts off a kick that comes through gates of 3 to 4 um, so the row stayed missed.
