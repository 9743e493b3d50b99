bulsia gain error, end points of the full-scale input

.include ../cells/bulsia.spice

vdd vdd 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 1k
xdut vdd 0 en inp inn vref out 0 0 bulsia
cload out 0 2p

* dc end points: one sweep of the difference, so that only its first point solves from scratch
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
save out inp inn
dc vdiff -15m 15m 30m
let vd = v(inp) - v(inn)
let out_low = v(out)[0]
let out_high = v(out)[1]
let vd_low = vd[0]
let vd_high = vd[1]
let gain = (out_high - out_low) / (vd_high - vd_low)
let error = 100 * (gain / 10 - 1)
echo "error_pct = $&error"
echo "gain_vv = $&gain"
.endc
.end
