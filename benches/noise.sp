bulsia input-referred noise, 10 Hz to 1 MHz, from .noise

.include ../cells/bulsia.spice

vdd vdd 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 1k noisy=0
xdut vdd 0 en inp inn vref out 0 0 bulsia
cload out 0 2p

* source resistors are kept noiseless so that only the amplifier is counted
vcm cm 0 0.3
vp inp_src cm dc 0 ac 1
vn inn_src cm dc 0
rp inp_src inp 1k noisy=0
rn inn_src inn 1k noisy=0
vref vref_src 0 0.3
rref vref_src vref 100 noisy=0

* 1 Tohm from every node to ground, because the gate netlist of chopclk leaves some operating points
* without it; the default solver stays, because klu breaks .noise
.options rshunt=1e12
.control
noise v(out) vp dec 20 10 1meg 
setplot noise2
let vn_uv = inoise_total * 1e6
echo "vn_uvrms = $&vn_uv"
setplot noise1
* point 40 of the sweep is 1 khz
let density_nv = inoise_spectrum[40] * 1e9
let check_f = frequency[40]
echo "density_frequency_hz = $&check_f"
echo "density_1k_nv = $&density_nv"
.endc
.end
