bulsia input-referred offset, one mismatch sample

.include ../cells/bulsia.spice

vdd vdd 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 1k
xdut vdd 0 en inp inn vref out 0 0 bulsia
cload out 0 2p

* dc points at zero input, then +15 mV for the gain, in one sweep
vcm cm 0 {vicm}
vdiff diff 0 dc 0
epos inp_src cm diff 0 0.5
eneg inn_src cm diff 0 -0.5
rp inp_src inp 1k
rn inn_src inn 1k
vref vref_src 0 0.3
rref vref_src vref 100

* 1 Tohm from every node to ground keeps the divider nodes in the matrix when the first
* iterations throw the rppd ends out of range, so gmin stepping no longer fails there
.option rshunt=1e12

* klu, because with the default solver the gate netlist of chopclk leaves some operating points
* and edges without convergence
.options klu
.control
save out vref inp inn
dc vdiff 0 15m 15m
let vd = v(inp) - v(inn)
let vo = v(out) - v(vref)
let out_zero = vo[0]
let out_step = vo[1]
let vd_step = vd[1]
let gain = (out_step - out_zero) / vd_step
let vos = 1000 * out_zero / gain
echo "vos_mv = $&vos"
echo "gain_vv = $&gain"
.endc
.end
