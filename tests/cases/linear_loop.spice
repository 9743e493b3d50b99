* linear stand-ins for gm_core, summer and bias with a known loop gain, for testing the loop bench only
* loop_sign = 1 closes negative feedback; gl_case and gmo_case set the two transconductances
.subckt gm_core vdd vss inp inn out vref sa sb vbp vbn vbc p1 p2 m1 m2 corr_p corr_n
rdiv out vref 200k
gsb vss sb out vref {loop_sign * gl_case}
rsa sa vss 1meg
.ends gm_core
.subckt summer vdd vss en sa sb out vbn vref m1n m2n
rsb sb vss 1meg
csb sb vss 1p
gout out vss sb vss {gmo_case}
rout out vss 100k
.ends summer
.subckt bias vdd vss en vbp vbn vbc
rp vbp vss 1meg
rn vbn vss 1meg
rc vbc vss 1meg
.ends bias
.subckt chopclk vdd vss clk chop en alive p1 p2 m1 m2 m1n m2n run
rrun run vss 1meg
.ends chopclk
.subckt clkmon vdd vss clk vbn en alive
ralive alive vss 1meg
.ends clkmon
.subckt rrl vdd vss run sense vref corr_p corr_n m1 m2 m1n m2n vbn
.ends rrl
