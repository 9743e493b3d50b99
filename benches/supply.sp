bulsia supply current, enabled, zero input

.include ../cells/bulsia.spice

vdd vdd 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 1k
xdut vdd 0 en inp inn vref out 0 0 bulsia
cload out 0 2p

vcm cm 0 0.3
vp inp_src cm dc 0
vn inn_src cm dc 0
rp inp_src inp 1k
rn inn_src inn 1k
vref vref_src 0 0.3
rref vref_src vref 100

* klu and 1 Tohm from every node to ground, because without them the gate netlist of chopclk leaves
* some operating points and edges without convergence
.options klu rshunt=1e12
.control
save vdd#branch
tran 20n 20u
meas tran idd avg i(vdd) from=10u to=20u
let idd_ua = -idd * 1e6
echo "idd_ua = $&idd_ua"
.endc
.end
