# stress_excess_scan, attempt 1: MOS capacitors on the seldrv gates

The worst device above VDD33 in `scan` was a seldrv output: each gate Gn and GBn was kicked past its rail while the driver that held it turned off and a sense input or mux_out stepped. MOS capacitors of about 30 fF on Gn and 45 fF on GBn, in accumulation on the side where a kick would overstress the driver, now hold each gate within about 50 mV of its rail (gate kicks 28 to 51 mV in `switches`). `scan` still read 1551 mV at ff_cold, now on the release sense's series PMOS. The row stayed missed. Runs and figures are in the switches note.
