* noise: input-referred noise at 100 kHz, source, rppd, TG and OTA in unity gain
.include cells/foster_mux.spice
.include benches/channel.inc
.include benches/awake.inc

* The DC solution starts from the awake state, skips the direct iteration and gives every node
* 1e11 ohm (10 pA at 1 V, noise far below the source's). It then converges at every corner by
* gmin stepping alone. With 1e12 ohm, ss_cold needed the transient fallback, because the off
* stack nodes of the switch drivers sit near -0.27 V there on leakage alone.
.include benches/awake.ns
.option noopiter rshunt=1e11

.control
* one point at 100 kHz, because meas does not read noise plots
noise v(out) Vsrc0 lin 1 100k 100k
setplot noise1
let input_nv = inoise_spectrum * 1e9
let output_nv = onoise_spectrum * 1e9
echo "input_nv = $&input_nv"
echo "output_nv = $&output_nv"

* DENSITY FROM 1 KHZ TO 10 MHZ
* The one-point run above makes no integrated plot, so this spectrum is noise2.
noise v(out) Vsrc0 dec 10 1k 10meg
setplot noise2
wrdata noise.dat inoise_spectrum onoise_spectrum
.endc
.end
