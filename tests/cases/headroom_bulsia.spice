* behavioural stand-in for bulsia whose core nets carry known levels, for testing the headroom bench only
* every va sits at va_case and every x at x_case, except the half named by low_case (1 to 4: xin p, xin n,
* xout p, xout n), whose x rises by dip_case as out falls from 0.45 to 0.15 V
.subckt bulsia vdd vss en inp inn vref out chop clk
bamp out vss v = v(vref) + 10 * v(inp, inn)
xcore vdd vss out gm_core
.ends bulsia

.subckt gm_core vdd vss out
xin vdd vss out cell first=1
xout vdd vss out cell first=3
.ends gm_core

.subckt cell vdd vss out first=1
bvap vap vss v = va_case
bvan van vss v = va_case
bxp xp vss v = x_case + (abs(low_case - first) < 0.5 ? dip_case * (0.45 - v(out)) / 0.3 : 0)
bxn xn vss v = x_case + (abs(low_case - first - 1) < 0.5 ? dip_case * (0.45 - v(out)) / 0.3 : 0)
.ends cell
