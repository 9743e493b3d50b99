bulsia dc cmrr, common mode 0.3 to 0.45 V, one mismatch sample

.include ../cells/bulsia.spice

vdd vdd 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 1k
xdut vdd 0 en inp inn vref out 0 0 bulsia
cload out 0 2p

* one nested sweep of common mode and difference, so that only its first point solves from scratch
vcm cm 0 0.3
vdiff diff 0 dc 0
epos inp_src cm diff 0 0.5
eneg inn_src cm diff 0 -0.5
rp inp_src inp 1k
rn inn_src inn 1k
vref vref_src 0 0.3
rref vref_src vref 100

* klu and 1 Tohm from every node to ground, because without them the gate netlist of chopclk leaves
* the first point without convergence; at slow_cold it still finds none (see signoff/pending)
.options klu rshunt=1e12
.control
save out

* the shift is about 100 uV on 0.3 V, so tolerances are tight and checked once tighter;
* abstol stays at 1 pA, because at 1 fA one extracted sample at fast_hot never converged
option reltol=1e-6 vntol=1e-9 abstol=1e-12
dc vcm 0.3 0.45 0.15 vdiff -15m 15m 15m
option reltol=3e-7 vntol=3e-10
dc vcm 0.3 0.45 0.15 vdiff -15m 15m 15m

* points: vcm 0.3 and 0.45 for vdiff -15, 0 and +15 mV
let gain = (v(out)[4] - v(out)[0]) / 0.03
let shift = dc1.v(out)[3] - dc1.v(out)[2]
let shift_tight = v(out)[3] - v(out)[2]
let cmrr = 20 * log10(abs(gain * 0.15 / shift))
let cmrr_tight = 20 * log10(abs(gain * 0.15 / shift_tight))
let change = abs(cmrr_tight - cmrr)
let shift_uv = shift_tight * 1e6

echo "cmrr_db = $&cmrr_tight"
echo "shift_uv = $&shift_uv"
echo "tolerance_change_db = $&change"
echo "gain_vv = $&gain"
.endc
.end
