bulsia function, full-scale differential steps at 0.3 V common mode

.include ../cells/bulsia.spice

vdd vdd 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 1k
xdut vdd 0 en inp inn vref out 0 0 bulsia
cload out 0 2p

* inputs, 1 kohm source impedance, 100 ns edges
vcm cm 0 0.3
vp inp_src cm pwl(0 0 1u 0 1.1u -7.5m 20u -7.5m 20.1u 7.5m 40u 7.5m)
vn inn_src cm pwl(0 0 1u 0 1.1u 7.5m 20u 7.5m 20.1u -7.5m 40u -7.5m)
rp inp_src inp 1k
rn inn_src inn 1k
vref vref_src 0 0.3
rref vref_src vref 100

* klu and 1 Tohm from every node to ground, because without them the gate netlist of chopclk leaves
* some operating points and edges without convergence
.options klu rshunt=1e12
.control
save out vref
tran 20n 40u
meas tran out_low avg v(out) from=15u to=20u
meas tran out_high avg v(out) from=35u to=40u
let gain = (out_high - out_low) / 0.03
echo "gain_vv = $&gain"
echo "out_low_v = $&out_low"
echo "out_high_v = $&out_high"
.endc
.end
