.include ssf.spice
.include divider.spice

.subckt gm_core vdd vss inp inn out vref sa sb vbp vbn vbc
* input cell: on to sa, op to sb
xin vdd vss inp inn sb sa vbp vbn vbc ssf

* output cell: fb against vref, op to sa, on to sb
xout vdd vss fb vref sa sb vbp vbn vbc ssf

xdiv out fb vref vss divider
.ends gm_core
