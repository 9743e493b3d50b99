bulsia start-up from a supply ramp of any length, vref from a source resistance, +10 mV held, then enable steps

.include ../cells/bulsia.spice

* supply ramp, en follows the supply until 100 us after the ramp, then low for 60 us and high again
vdd vdd 0 pwl(0 0 {ramp} {vdd})
ven en_src 0 pwl(0 0 {ramp} {vdd} {ramp+100u} {vdd} {ramp+100.1u} 0 {ramp+160u} 0 {ramp+160.1u} {vdd})
ren en_src en 1k
xdut vdd 0 en inp inn vref out 0 0 bulsia
cload out 0 2p

vcm cm 0 0.3
vp inp_src cm dc 5m
vn inn_src cm dc -5m
rp inp_src inp 1k
rn inn_src inn 1k
vref vref_src 0 0.3
rref vref_src vref {rref}

* the ramp end, for the measurements below
vmark mark 0 {ramp}
rmark mark 0 1

* the step is held short over the whole ramp. On a slow ramp at ss, -40 C the bias comes on
* by its own regeneration in about 2 us, and a step of 3 us or more across that stops ngspice.
.param maxstep=200n
.tran {maxstep} {ramp+300u} 0 {maxstep} uic

* klu, 1 Tohm from every node to ground and a tight trtol, because without them the gate netlist of
* chopclk leaves some operating points and the release of en without convergence
.options klu rshunt=1e12 trtol=1
.control
save out mark vdd xdut.xbias.ndeg xdut.xbias.nfoot @n.xdut.xbias.xkick.nsg13_lv_nmos[ids]
run

* a run that stops short is a failure of its case
let tstop = mark[0] + 300u
let tlast = time[length(time) - 1]
if tlast < tstop - 1n
  let stopped_ms = tlast * 1e3
  echo "simulation stopped at $&stopped_ms ms"
  echo "completed = 0"
  quit 1
end
echo "completed = 1"

let t_on = mark[0] + 100u
let t_off = mark[0] + 155u
let t_ripple = mark[0] + 90u
let t_end = tstop - 100n

* iref from the drop on the beta-multiplier resistor, settled value 140 us after re-enable
let vres = v(xdut.xbias.ndeg) - v(xdut.xbias.nfoot)
meas tran vres_end find vres at=$&t_on
meas tran vres_settled find vres at=$&t_end
meas tran istart find @n.xdut.xbias.xkick.nsg13_lv_nmos[ids] at=$&t_on
meas tran istart_final find @n.xdut.xbias.xkick.nsg13_lv_nmos[ids] at=$&t_end
let iref_ratio = vres_end / vres_settled
let istart_na = istart * 1e9
let istart_final_na = istart_final * 1e9
meas tran vout find v(out) at=$&t_on
meas tran out_min min v(out) from=$&t_ripple to=$&t_on
meas tran out_max max v(out) from=$&t_ripple to=$&t_on
meas tran out_disabled find v(out) at=$&t_off
meas tran out_enabled find v(out) at=$&t_end
let ripple = out_max - out_min
let vres_half = vres_settled / 2
meas tran t_bias_on when vres=vres_half rise=1
meas tran vdd_bias_on find v(vdd) at=t_bias_on
echo "vout_v = $&vout"
echo "out_ripple_v = $&ripple"
echo "out_disabled_v = $&out_disabled"
echo "out_enabled_v = $&out_enabled"
echo "iref_ratio = $&iref_ratio"
echo "bias_on_vdd_v = $&vdd_bias_on"
echo "startup_branch_na = $&istart_na"
echo "startup_branch_final_na = $&istart_final_na"
.endc
.end
