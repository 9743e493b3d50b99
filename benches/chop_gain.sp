bulsia chopped mode, full-scale differential steps

.include ../cells/bulsia.spice

vdd vdd 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 1k
xdut vdd 0 en inp inn vref out chop clk bulsia
cload out 0 2p

* 16 mhz clock through 1 kohm with 2 ns edges; chop rises at 0.2 us
vclk clk_src 0 pulse(0 {vdd} 50n 2n 2n 29.25n 62.5n)
rclk clk_src clk 1k
vchop chop_src 0 pwl(0 0 0.2u 0 0.202u {vdd})
rchop chop_src chop 1k

vcm cm 0 {vicm}
vp inp_src cm pwl(0 -7.5m 12u -7.5m 12.1u 7.5m 24u 7.5m)
vn inn_src cm pwl(0 7.5m 12u 7.5m 12.1u -7.5m 24u -7.5m)
rp inp_src inp 1k
rn inn_src inn 1k
vref vref_src 0 0.3
rref vref_src vref 100

* out is resolved to 0.1 uV, as in the offset bench. at the default gmin and
* trtol, clock edges of the gate netlist stop the transient with a timestep too small
.options reltol=1e-4 vntol=1e-7 abstol=1e-12 gmin=1e-15 trtol=1

.control
save out vref inp inn
tran 0.5n 24u

* whole chop periods at the end of each level
meas tran out_low avg v(out) from=8u to=12u
meas tran out_high avg v(out) from=20u to=24u
let vd = v(inp) - v(inn)
meas tran vd_low avg vd from=8u to=12u
meas tran vd_high avg vd from=20u to=24u
let gain = (out_high - out_low) / (vd_high - vd_low)
let error = 100 * (gain / 10 - 1)
echo "gain_vv = $&gain"
echo "error_pct = $&error"
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata chop.dat v(out) v(vref) v(inp) v(inn)
.endc
.end
