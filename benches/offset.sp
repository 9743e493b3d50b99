bulsia input-referred offset, one mismatch sample

.include ../cells/bulsia.spice

vdd vdd 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 1k
xdut vdd 0 en inp inn vref out bulsia
cload out 0 2p

* zero input, then +15 mV for the gain
vcm cm 0 {vicm}
vp inp_src cm pwl(0 0 10u 0 10.1u 7.5m 20u 7.5m)
vn inn_src cm pwl(0 0 10u 0 10.1u -7.5m 20u -7.5m)
rp inp_src inp 1k
rn inn_src inn 1k
vref vref_src 0 0.3
rref vref_src vref 100

* 1 Tohm from every node to ground keeps the divider nodes in the matrix when the first
* iterations throw the rppd ends out of range, so gmin stepping no longer fails there
.option rshunt=1e12

.control
save out vref inp inn
tran 20n 20u
let vd = v(inp) - v(inn)
let vo = v(out) - v(vref)
meas tran out_zero avg vo from=7u to=10u
meas tran out_step avg vo from=17u to=20u
meas tran vd_step avg vd from=17u to=20u
let gain = (out_step - out_zero) / vd_step
let vos = 1000 * out_zero / gain
echo "vos_mv = $&vos"
echo "gain_vv = $&gain"
.endc
.end
