* behavioural stand-in for bulsia whose core nets carry known levels, for testing the headroom bench only
* every va sits at va_case and every x at x_case, except the half named by low_case (1 to 4: xin p, xin n,
* xout p, xout n), whose x rises by dip_case as out falls from 0.45 to 0.15 V
.subckt bulsia vdd vss en inp inn vref out
bamp out vss v = v(vref) + 10 * v(inp, inn)
xcore vdd vss out gm_core
.ends bulsia

.subckt gm_core vdd vss out
bva1 xin_vap vss v = va_case
bva2 xin_van vss v = va_case
bva3 xout_vap vss v = va_case
bva4 xout_van vss v = va_case
bx1 xin_xp vss v = x_case + (abs(low_case - 1) < 0.5 ? dip_case * (0.45 - v(out)) / 0.3 : 0)
bx2 xin_xn vss v = x_case + (abs(low_case - 2) < 0.5 ? dip_case * (0.45 - v(out)) / 0.3 : 0)
bx3 xout_xp vss v = x_case + (abs(low_case - 3) < 0.5 ? dip_case * (0.45 - v(out)) / 0.3 : 0)
bx4 xout_xn vss v = x_case + (abs(low_case - 4) < 0.5 ? dip_case * (0.45 - v(out)) / 0.3 : 0)
.ends gm_core
