* supplies ramped from 0 V and the channel woken in the order of the sequencer, OUT_EN two cycles after SEL
* A transient starts with every supply at 0 V, because the power-down operating point
* failed for some mismatch draws.
Vdd33 vdd33 0 pwl(0 0 200n {vdd})
Vddl vddl 0 pwl(0 0 200n {vddl})
Vwake_bias bias_in 0 pwl(0 0 300n 0 301n {vddl})
Vwake_ota ota_in 0 pwl(0 0 600n 0 601n {vddl})
Vwake_sel0 sel0_in 0 pwl(0 0 700n 0 701n {vddl})
Vwake_out out_in 0 pwl(0 0 800n 0 801n {vddl})
