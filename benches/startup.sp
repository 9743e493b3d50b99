bulsia start-up from a 100 us supply ramp with +10 mV held, then enable steps

.include ../cells/bulsia.spice

* supply ramp, en follows the supply until 200 us, then low for 60 us and high again
vdd vdd 0 pwl(0 0 100u {vdd})
ven en_src 0 pwl(0 0 100u {vdd} 200u {vdd} 200.1u 0 260u 0 260.1u {vdd})
ren en_src en 1k
xdut vdd 0 en inp inn vref out 0 0 bulsia
cload out 0 2p

vcm cm 0 0.3
vp inp_src cm dc 5m
vn inn_src cm dc -5m
rp inp_src inp 1k
rn inn_src inn 1k
vref vref_src 0 0.3
rref vref_src vref 100

* klu, 1 Tohm from every node to ground and a tight trtol, because without them the gate netlist of
* chopclk leaves some operating points and the release of en without convergence
.options klu rshunt=1e12 trtol=1
.control
save out vdd vdd#branch xdut.xbias.ndeg xdut.xbias.nfoot @n.xdut.xbias.xkick.nsg13_lv_nmos[ids]
tran 50n 400u uic

* iref from the drop on the beta-multiplier resistor, settled value 140 us after re-enable
let vres = v(xdut.xbias.ndeg) - v(xdut.xbias.nfoot)
meas tran vres_end find vres at=200u
meas tran vres_settled find vres at=400u
meas tran istart find @n.xdut.xbias.xkick.nsg13_lv_nmos[ids] at=200u
let iref_ratio = vres_end / vres_settled
let istart_na = istart * 1e9
meas tran vout find v(out) at=200u
meas tran out_late avg v(out) from=190u to=200u
meas tran out_min min v(out) from=190u to=200u
meas tran out_max max v(out) from=190u to=200u
meas tran out_disabled find v(out) at=255u
meas tran out_enabled find v(out) at=400u
meas tran idd_on avg i(vdd) from=190u to=200u
meas tran idd_off avg i(vdd) from=250u to=255u
let ripple = out_max - out_min

* out through each enable edge, and how long after the edge it last stood more than 5 mV from where it settles
meas tran fall_min min v(out) from=199.9u to=259.9u
meas tran fall_max max v(out) from=199.9u to=259.9u
meas tran rise_min min v(out) from=259.9u to=400u
meas tran rise_max max v(out) from=259.9u to=400u
let fall_error = abs(v(out) - out_disabled)
let rise_error = abs(v(out) - out_enabled)
let fall_late = (fall_error gt 5m) * (time - 200u)
let rise_late = (rise_error gt 5m) * (time - 260u)
meas tran fall_valid max fall_late from=200u to=259.9u
meas tran rise_valid max rise_late from=260u to=400u
let fall_valid_us = fall_valid * 1e6
let rise_valid_us = rise_valid * 1e6
let edge_min = min(fall_min, rise_min)
let edge_max = max(fall_max, rise_max)
let idd_on_ua = -idd_on * 1e6
let idd_off_ua = -idd_off * 1e6
echo "vout_v = $&vout"
echo "out_ripple_v = $&ripple"
echo "out_disabled_v = $&out_disabled"
echo "out_enabled_v = $&out_enabled"
echo "idd_on_ua = $&idd_on_ua"
echo "idd_off_ua = $&idd_off_ua"
echo "iref_ratio = $&iref_ratio"
echo "startup_branch_na = $&istart_na"
echo "out_fall_min_v = $&fall_min"
echo "out_fall_max_v = $&fall_max"
echo "out_rise_min_v = $&rise_min"
echo "out_rise_max_v = $&rise_max"
echo "out_edge_min_v = $&edge_min"
echo "out_edge_max_v = $&edge_max"
echo "fall_valid_us = $&fall_valid_us"
echo "rise_valid_us = $&rise_valid_us"

* curves for the datasheet
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(out) v(vdd)
.endc
.end
