* supplies ramped from 0 V and channel 0 woken in the order of the sequencer, its ten-cycle first track, then hold
Vdd33 vdd33 0 pwl(0 0 200n {vdd})
Vddl vddl 0 pwl(0 0 200n {vddl})
Vwake_bias bias_in 0 pwl(0 0 300n 0 301n {vddl})
Vwake_ota ota_in 0 pwl(0 0 600n 0 601n {vddl})
Vwake_sel0 sel0_in 0 pwl(0 0 600n 0 601n {vddl})
Vsel1 sel1_in 0 0
Vsel2 sel2_in 0 0
Vsel3 sel3_in 0 0
Vwake_ph ph_in 0 pwl(0 0 600n 0 601n {vddl})
Vwake_out out_in 0 pwl(0 0 600n 0 601n {vddl})
Vwake_track track_in 0 pwl(0 0 600n 0 601n {vddl} 1100n {vddl} 1101n 0)
Vwake_eq eq_in 0 pwl(0 0 600n 0 601n {vddl} 650n {vddl} 651n 0)
