* linear stand-ins for gm_core, summer and bias with known model parameters, for testing the model bench only
* gi_case, go_case: cell transconductances (S); vos_case, cm_case: input-referred offset and common-mode term
* the divider is nine rppd units over one, so its ratio is 0.1 whatever the unit's value
.subckt gm_core vdd vss inp inn out vref sa sb vbp vbn vbc p1 p2 m1 m2 corr_p corr_n
xr1a out n1 vss rppd
xr1b n1 n2 vss rppd
xr1c n2 n3 vss rppd
xr1d n3 n4 vss rppd
xr1e n4 n5 vss rppd
xr1f n5 n6 vss rppd
xr1g n6 n7 vss rppd
xr1h n7 n8 vss rppd
xr1i n8 fb vss rppd
xr2 fb vref vss rppd
bsb sb vss i = v(vbn) * (16u + gi_case * (v(inp, inn) + vos_case + cm_case * ((v(inp) + v(inn)) / 2 - v(vref))) - go_case * v(fb, vref))
bsa sa vss i = v(vbn) * (16u - gi_case * (v(inp, inn) + vos_case + cm_case * ((v(inp) + v(inn)) / 2 - v(vref))) + go_case * v(fb, vref))
bcore vdd vss i = icore_case * v(vbn) + 1n
.ends gm_core

* sb integrates the mirror's error current, out is a transconductance into 10 kohm
.subckt summer vdd vss en sa sb out vbn vref m1n m2n
vsense vdd sa_top 0
rsa sa_top sa 10k
fmirror vdd sb vsense 1
rsb sb mid 1meg
csb sb vss 100p
vmid mid vss 0.6
gout out vss sb mid 1.4m
rout out rest 10k
vrest rest vss 0.3
bsum vdd vss i = isum_case * v(en) / vdd + 2n
.ends summer

.subckt bias vdd vss en vbp vbn vbc
bvbn vbn vss v = v(en) / vdd
rvbp vbp vss 1meg
rvbc vbc vss 1meg
bbias vdd vss i = ibias_case * v(en) / vdd + 3n
.ends bias

* the chopped-mode blocks in the static mode: phases held, 4 nA drawn
.subckt chopclk vdd vss clk chop en alive p1 p2 m1 m2 m1n m2n run
rp1 p1 vdd 1k
rp2 p2 vss 1k
rm1 m1 vdd 1k
rm2 m2 vss 1k
rm1n m1n vss 1k
rm2n m2n vdd 1k
rrun run vss 1k
bclock vdd vss i = 4n
.ends chopclk

.subckt clkmon vdd vss clk vbn en alive
ralive alive vss 1k
.ends clkmon

.subckt rrl vdd vss run sense vref corr_p corr_n m1 m2 m1n m2n vbn
.ends rrl
