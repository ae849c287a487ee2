comparator: input-referred noise of the preamplifier that the latch samples

* inputs at the summing node's common mode, clock low: the preamplifier runs on its own
* in reset, and the latch samples its outputs when latch rises
vsup vdd 0 {vdd}
vcm cm 0 {vdd/2}
vinp inp cm dc 0 ac 1
vinn inn cm dc 0
vclk clk 0 0
xdut inp inn clk v v_n d vdd 0 comparator

.control
set num_threads=1
op
ac dec 10 1k 100g
let gain = abs(v(xdut.pre_p) - v(xdut.pre_n))
meas ac preamp_gain find gain at=1k
set preamp_gain = $&preamp_gain

* the output noise integrated over every frequency is what one sample holds; the latch's own
* noise, divided by this gain, is left out
noise v(xdut.pre_p, xdut.pre_n) vinp dec 20 1k 100g
setplot noise2
let noise_uv = 1e6*onoise_total/$preamp_gain
print noise_uv
.endc
.end
