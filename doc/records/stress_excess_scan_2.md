# stress_excess_scan, attempt 2: a hold on the release sense's stack node

The node between the two series PMOS of each release sense floated while both were off, and the gate edges kicked it about 1.5 V below VSS. A 0.3/0.6 um PMOS from VDD33 to that node, gated by the NOR output, held it at VDD33 whenever the NOR output was low. `scan` then read 604 mV above VDD33 at ff_cold, still on the release sense (XPR1b). The row stayed missed. Runs and figures are in the switches note.
