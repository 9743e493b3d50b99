* stand-ins for gm_core and summer, to run the startup bench around a bias alone
.subckt gm_core vdd vss inp inn out vref sa sb vbp vbn vbc
bamp core vss v = v(vref) + 10 * v(inp, inn)
rout core out 1k
rsa sa vss 100k
rsb sb vss 100k
cvbp vbp vss 1p
cvbn vbn vss 1p
cvbc vbc vss 1p
.ends gm_core

.subckt summer vdd vss en sa sb out vbn vref
rsum sa sb 100k
.ends summer
