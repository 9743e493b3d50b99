* behavioural stand-in for bulsia with known figures, for testing the benches' measurements only
* gain_case, offset_case (input-referred, V), hd2_case (V^-1), acm_case, pole_case (Hz), idd_case (A)
.subckt bulsia vdd vss en inp inn vref out chop clk
bamp core vss v = v(vref) + gain_case * (v(inp, inn) + offset_case) + hd2_case * v(inp, inn) * v(inp, inn)
+ + acm_case * ((v(inp) + v(inn)) / 2 - 0.3)
rpole core out {1 / (2 * 3.14159265 * 2p * pole_case)}
iload vdd vss {idd_case}
.ends bulsia
