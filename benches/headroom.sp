bulsia headroom of the ssf devices at both ends of the output range

.include ../cells/bulsia.spice

vdd vdd 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 1k
xdut vdd 0 en inp inn vref out 0 0 bulsia
cload out 0 2p

* out at 0.15 V until 10 us, then at 0.45 V
vcm cm 0 {vicm}
vp inp_src cm pwl(0 -7.5m 10u -7.5m 10.1u 7.5m 20u 7.5m)
vn inn_src cm pwl(0 7.5m 10u 7.5m 10.1u -7.5m 20u -7.5m)
rp inp_src inp 1k
rn inn_src inn 1k
vref vref_src 0 0.3
rref vref_src vref 100

.option rshunt=1e12

* klu, because with the default solver the gate netlist of chopclk leaves some operating points
* and edges without convergence
.options klu
.control
save out vdd xdut.xcore.xin.vap xdut.xcore.xin.van xdut.xcore.xout.vap xdut.xcore.xout.van
+ xdut.xcore.xin.xp xdut.xcore.xin.xn xdut.xcore.xout.xp xdut.xcore.xout.xn
tran 20n 20u
meas tran out_low avg v(out) from=7u to=10u
meas tran out_high avg v(out) from=17u to=20u

* driver vsd is va - x, msu vsd is vdd - va, ms vds is x, each read at both ends of the range.
* the core nets carry the names of the schematic, which signoff simulates until the core is drawn again
let md_inp = v(xdut.xcore.xin.vap) - v(xdut.xcore.xin.xp)
meas tran md_inp_low find md_inp at=9.9u
meas tran md_inp_high find md_inp at=19.9u
let msu_inp = v(vdd) - v(xdut.xcore.xin.vap)
meas tran msu_inp_low find msu_inp at=9.9u
meas tran msu_inp_high find msu_inp at=19.9u
let ms_inp = v(xdut.xcore.xin.xp)
meas tran ms_inp_low find ms_inp at=9.9u
meas tran ms_inp_high find ms_inp at=19.9u
let md_inn = v(xdut.xcore.xin.van) - v(xdut.xcore.xin.xn)
meas tran md_inn_low find md_inn at=9.9u
meas tran md_inn_high find md_inn at=19.9u
let msu_inn = v(vdd) - v(xdut.xcore.xin.van)
meas tran msu_inn_low find msu_inn at=9.9u
meas tran msu_inn_high find msu_inn at=19.9u
let ms_inn = v(xdut.xcore.xin.xn)
meas tran ms_inn_low find ms_inn at=9.9u
meas tran ms_inn_high find ms_inn at=19.9u
let md_outp = v(xdut.xcore.xout.vap) - v(xdut.xcore.xout.xp)
meas tran md_outp_low find md_outp at=9.9u
meas tran md_outp_high find md_outp at=19.9u
let msu_outp = v(vdd) - v(xdut.xcore.xout.vap)
meas tran msu_outp_low find msu_outp at=9.9u
meas tran msu_outp_high find msu_outp at=19.9u
let ms_outp = v(xdut.xcore.xout.xp)
meas tran ms_outp_low find ms_outp at=9.9u
meas tran ms_outp_high find ms_outp at=19.9u
let md_outn = v(xdut.xcore.xout.van) - v(xdut.xcore.xout.xn)
meas tran md_outn_low find md_outn at=9.9u
meas tran md_outn_high find md_outn at=19.9u
let msu_outn = v(vdd) - v(xdut.xcore.xout.van)
meas tran msu_outn_low find msu_outn at=9.9u
meas tran msu_outn_high find msu_outn at=19.9u
let ms_outn = v(xdut.xcore.xout.xn)
meas tran ms_outn_low find ms_outn at=9.9u
meas tran ms_outn_high find ms_outn at=19.9u

compose md_all values $&md_inp_low $&md_inp_high $&md_inn_low $&md_inn_high $&md_outp_low $&md_outp_high $&md_outn_low $&md_outn_high
let md_least = vecmin(md_all)
echo "driver_vsd_v = $&md_least"
compose msu_all values $&msu_inp_low $&msu_inp_high $&msu_inn_low $&msu_inn_high $&msu_outp_low $&msu_outp_high $&msu_outn_low $&msu_outn_high
let msu_least = vecmin(msu_all)
echo "msu_vsd_v = $&msu_least"
compose ms_all values $&ms_inp_low $&ms_inp_high $&ms_inn_low $&ms_inn_high $&ms_outp_low $&ms_outp_high $&ms_outn_low $&ms_outn_high
let ms_least = vecmin(ms_all)
echo "ms_vds_v = $&ms_least"
echo "out_low_v = $&out_low"
echo "out_high_v = $&out_high"
.endc
.end
