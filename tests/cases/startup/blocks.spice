* stand-ins for gm_core and summer, to run the startup bench around a bias alone
.subckt gm_core vdd vss inp inn out vref sa sb vbp vbn vbc p1 p2 m1 m2 corr_p corr_n
bamp core vss v = v(vref) + 10 * v(inp, inn)
rout core out 1k
rsa sa vss 100k
rsb sb vss 100k
cvbp vbp vss 1p
cvbn vbn vss 1p
cvbc vbc vss 1p
.ends gm_core

.subckt summer vdd vss en sa sb out vbn vref m1n m2n
rsum sa sb 100k
.ends summer

.subckt chopclk vdd vss clk chop en alive p1 p2 m1 m2 m1n m2n run
rrun run vss 1k
.ends chopclk

.subckt clkmon vdd vss clk vbn en alive
ralive alive vss 1k
.ends clkmon

.subckt rrl vdd vss run sense vref corr_p corr_n m1 m2 m1n m2n vbn
.ends rrl
