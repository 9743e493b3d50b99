.include gm_core.spice
.include summer.spice
.include bias.spice

.subckt bulsia vdd vss en inp inn vref out
xcore vdd vss inp inn out vref sa sb vbp vbn vbc gm_core
xsum vdd vss en sa sb out vbn vref summer
xbias vdd vss en vbp vbn vbc bias
.ends bulsia
