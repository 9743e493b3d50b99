.include gm_core.spice
.include summer.spice
.include bias.spice
.include rrl.spice
.include clkmon.spice
.include chopclk.spice

.subckt bulsia vdd vss en inp inn vref out chop clk
xcore vdd vss inp inn out vref sa sb vbp vbn vbc p1 p2 m1 m2 corr_p corr_n gm_core
xsum vdd vss en sa sb out vbn vref m1n m2n summer
xbias vdd vss en vbp vbn vbc bias

* chopped mode
xclock vdd vss clk chop en alive p1 p2 m1 m2 m1n m2n run chopclk
xmonitor vdd vss clk vbn en alive clkmon
xrrl vdd vss run out vref corr_p corr_n m1 m2 m1n m2n vbn rrl
.ends bulsia
