* stand-in for bulsia whose input-referred noise is the thermal noise of one 1 Mohm resistor, for testing the noise bench only
.subckt bulsia vdd vss en inp inn vref out chop clk
rnoise nz vss {noise_r_case}
bamp out vss v = v(vref) + 10 * (v(inp, inn) + v(nz))
.ends bulsia
