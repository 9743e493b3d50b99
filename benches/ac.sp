bulsia closed-loop bandwidth into 2 pF

.include ../cells/bulsia.spice

vdd vdd 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 1k
xdut vdd 0 en inp inn vref out 0 0 bulsia
cload out 0 2p

vcm cm 0 0.3
vp inp_src cm dc 0 ac 0.5
vn inn_src cm dc 0 ac 0.5 180
rp inp_src inp 1k
rn inn_src inn 1k
vref vref_src 0 0.3
rref vref_src vref 100

* klu and 1 Tohm from every node to ground, because without them the gate netlist of chopclk leaves
* some operating points and edges without convergence
.options klu rshunt=1e12
.control
save out
ac dec 50 1k 1g
let gain_db = vdb(out)
meas ac dc_db find gain_db at=1k
let target = dc_db - 3
meas ac bw when gain_db=target fall=1
let bw_mhz = bw / 1e6
echo "bw_mhz = $&bw_mhz"
echo "dc_gain_db = $&dc_db"

* curves for the datasheet
set wr_singlescale
set wr_vecnames
wrdata closed_loop_gain.txt gain_db
.endc
.end
