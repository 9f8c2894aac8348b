sequencer wake, channel change and sleep through d_cosim

.include cells/sequencer.spice
.option num_threads=1

* SUPPLY
Vddl vddl 0 {vddl}

* STIMULUS
* Rising clock edges at 25 ns plus a multiple of 50 ns. The controller writes
* EN and CH 10 ns after an edge.
Vclk clk_src 0 PULSE(0 {vddl} 24.5n 1n 1n 24n 50n)
Vrst rst_src 0 PWL(0 0 200n 0 201n {vddl})
Ven en_src 0 PWL(0 0 435n 0 436n {vddl} 3035n {vddl} 3036n 0 3635n 0 3636n {vddl}
+ 4535n {vddl} 4536n 0 4585n 0 4586n {vddl})
Vch0 ch0_src 0 PWL(0 {vddl} 2435n {vddl} 2436n 0)
Vch1 ch1_src 0 PWL(0 0 2435n 0 2436n {vddl})

* DRIVERS
XDclk clk clk_src vddl 0 sg13g2_buf_1
XDrst rst_n rst_src vddl 0 sg13g2_buf_1
XDen en en_src vddl 0 sg13g2_buf_1
XDch0 ch0 ch0_src vddl 0 sg13g2_buf_1
XDch1 ch1 ch1_src vddl 0 sg13g2_buf_1
XCclk clk 0 cparasitic c=20f
XCen en 0 cparasitic c=20f
XCch0 ch0 0 cparasitic c=20f
XCch1 ch1 0 cparasitic c=20f

* SEQUENCER
Xseq clk rst_n en ch0 ch1 ready bias_en ota_en sel0 sel1 sel2 sel3 out_en vddl 0 sequencer

* LOADS
* A kit inverter stands in for the level shifter's input stage on every output.
XLready ready_l ready vddl 0 sg13g2_inv_1
XLbias bias_l bias_en vddl 0 sg13g2_inv_1
XLota ota_l ota_en vddl 0 sg13g2_inv_1
XLsel0 sel0_l sel0 vddl 0 sg13g2_inv_1
XLsel1 sel1_l sel1 vddl 0 sg13g2_inv_1
XLsel2 sel2_l sel2 vddl 0 sg13g2_inv_1
XLsel3 sel3_l sel3 vddl 0 sg13g2_inv_1
XLout out_l out_en vddl 0 sg13g2_inv_1
XCready ready 0 cparasitic c=20f
XCbias bias_en 0 cparasitic c=20f
XCota ota_en 0 cparasitic c=20f
XCsel0 sel0 0 cparasitic c=20f
XCsel1 sel1 0 cparasitic c=20f
XCsel2 sel2 0 cparasitic c=20f
XCsel3 sel3 0 cparasitic c=20f
XCout out_en 0 cparasitic c=20f

.control
* With an XSPICE A device ngspice lowers trtol from 7 to 1 for the whole circuit; xtrtol keeps
* the 7 of every other bench (comparison in the channel note).
set xtrtol=7
save clk en ch1 ready bias_en ota_en sel0 sel1 sel2 sel3 out_en vddl
tran 0.1n 5.3u

* LEVELS AS A SHARE OF VDDL
let period = 50n
let clk_n = v(clk) / v(vddl)
let en_n = v(en) / v(vddl)
let ch1_n = v(ch1) / v(vddl)
let ready_n = v(ready) / v(vddl)
let bias_n = v(bias_en) / v(vddl)
let ota_n = v(ota_en) / v(vddl)
let sel1_n = v(sel1) / v(vddl)
let sel2_n = v(sel2) / v(vddl)
let out_n = v(out_en) / v(vddl)
let sel_sum = (v(sel0) + v(sel1) + v(sel2) + v(sel3)) / v(vddl)
let other_n = (v(sel0) + v(sel2) + v(sel3)) / v(vddl)

* A failed measure keeps no value, so every event time starts negative and is checked below.
let t_en = -1
let t_bias = -1
let t_ota = -1
let t_sel = -1
let t_out = -1
let t_ready = -1
let t_write = -1
let t_ready_off = -1
let t_register = -1
let t_break = -1
let t_make = -1
let t_ready_again = -1
let t_stop = -1
let t_stop_ready = -1
let t_stop_sel = -1
let t_stop_ota = -1
let t_stop_bias = -1
let t_rest_bias = -1
let t_wake_again = -1

* WAKE
meas tran t_en when en_n=0.5 rise=1
meas tran t_bias when bias_n=0.5 rise=1
meas tran t_ota when ota_n=0.5 rise=1
meas tran t_sel when sel1_n=0.5 rise=1
meas tran t_out when out_n=0.5 rise=1
meas tran t_ready when ready_n=0.5 rise=1
meas tran wrong_sel_max max other_n from=0 to=2.4u

* CHANNEL CHANGE
meas tran t_write when ch1_n=0.5 rise=1
meas tran t_ready_off when ready_n=0.5 fall=1
meas tran t_register when clk_n=0.5 rise=1 td=$&t_write
meas tran t_break when sel1_n=0.5 fall=1
meas tran t_make when sel2_n=0.5 rise=1
meas tran t_ready_again when ready_n=0.5 rise=2
meas tran sel_overlap_max max sel_sum from=0 to=5.3u

* SLEEP
meas tran t_stop when out_n=0.5 fall=1
meas tran t_stop_ready when ready_n=0.5 fall=2
meas tran t_stop_sel when sel2_n=0.5 fall=1
meas tran t_stop_ota when ota_n=0.5 fall=1
meas tran t_stop_bias when bias_n=0.5 fall=1

* ONE-CYCLE SLEEP
meas tran t_rest_bias when bias_n=0.5 fall=2
meas tran t_wake_again when bias_n=0.5 rise=3

let missing = 0
if t_en < 0 | t_bias < 0 | t_ota < 0 | t_sel < 0 | t_out < 0 | t_ready < 0
  let missing = missing + 1
end
if t_write < 0 | t_ready_off < 0 | t_register < 0 | t_break < 0 | t_make < 0 | t_ready_again < 0
  let missing = missing + 1
end
if t_stop < 0 | t_stop_ready < 0 | t_stop_sel < 0 | t_stop_ota < 0 | t_stop_bias < 0
  let missing = missing + 1
end
if t_rest_bias < 0 | t_wake_again < 0
  let missing = missing + 1
end
if missing > 0
  echo "Error: the sequence stopped short, $&missing groups of events are missing"
  quit 1
end

* FIGURES
let wake_sync_ns = (t_bias - t_en) / 1n
let wake_ota_cycles = (t_ota - t_bias) / period
let wake_sel_cycles = (t_sel - t_bias) / period
let wake_out_cycles = (t_out - t_bias) / period
let wake_ready_cycles = (t_ready - t_bias) / period
let switch_ready_off_ns = (t_ready_off - t_write) / 1n
let switch_break_cycles = (t_break - t_register) / period
let switch_make_cycles = (t_make - t_register) / period
let switch_ready_cycles = (t_ready_again - t_register) / period
let sleep_ready_cycles = (t_stop_ready - t_stop) / period
let sleep_sel_cycles = (t_stop_sel - t_stop) / period
let sleep_ota_cycles = (t_stop_ota - t_stop) / period
let sleep_bias_cycles = (t_stop_bias - t_stop) / period
let rest_bias_low_cycles = (t_wake_again - t_rest_bias) / period
echo "wake_sync_ns = $&wake_sync_ns"
echo "wake_ota_cycles = $&wake_ota_cycles"
echo "wake_sel_cycles = $&wake_sel_cycles"
echo "wake_out_cycles = $&wake_out_cycles"
echo "wake_ready_cycles = $&wake_ready_cycles"
echo "wake_wrong_sel = $&wrong_sel_max"
echo "switch_ready_off_ns = $&switch_ready_off_ns"
echo "switch_break_cycles = $&switch_break_cycles"
echo "switch_make_cycles = $&switch_make_cycles"
echo "switch_ready_cycles = $&switch_ready_cycles"
echo "sel_overlap = $&sel_overlap_max"
echo "sleep_ready_cycles = $&sleep_ready_cycles"
echo "sleep_sel_cycles = $&sleep_sel_cycles"
echo "sleep_ota_cycles = $&sleep_ota_cycles"
echo "sleep_bias_cycles = $&sleep_bias_cycles"
echo "rest_bias_low_cycles = $&rest_bias_low_cycles"
.endc

.end
