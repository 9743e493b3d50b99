bulsia icf loop gain and phase margin, probe at out

.include ../cells/bulsia.spice

vdd vdd 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 1k

* the nets of bulsia, with the loop opened at out
xcore vdd 0 inp inn out_core vref sa sb vbp vbn vbc p1 p2 m1 m2 corr_p corr_n gm_core
xsum vdd 0 en sa sb out vbn vref m1n m2n summer
xbias vdd 0 en vbp vbn vbc bias
xclock vdd 0 0 0 en alive p1 p2 m1 m2 m1n m2n run chopclk
xmonitor vdd 0 0 vbn en alive clkmon
xrrl vdd 0 run out vref corr_p corr_n m1 m2 m1n m2n vbn rrl
cload out 0 2p

* probe: series source from out to out_core, current into out
vprobe out_core out dc 0 ac 0
iprobe 0 out dc 0 ac 0

vcm cm 0 0.3
vp inp_src cm dc 0
vn inn_src cm dc 0
rp inp_src inp 1k
rn inn_src inn 1k
vref vref_src 0 0.3
rref vref_src vref 100

* klu and 1 Tohm from every node to ground, because without them the gate netlist of chopclk leaves
* some operating points and edges without convergence
.options klu rshunt=1e12
.control
save out vprobe#branch
alter vprobe acmag=1
alter iprobe acmag=0
ac dec 40 10 1g
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 10 1g

* return ratio from the two injections
let tv = -ac1.v(out) / (ac1.v(out) + 1)
let ti = -(1 + i(vprobe)) / i(vprobe)
let t = (tv * ti - 1) / (tv + ti + 2)
let tdb = db(t)
let tph = 180 / pi * cph(t)
let t0_db = tdb[0]
let t0_real = real(t[0])
meas ac ugf when tdb=0 fall=1
meas ac phase_at find tph at=$&ugf
let pm = 180 + phase_at
if t0_real < 0
  echo "loop feedback is positive at dc"
  let pm = -180
end
let ugf_mhz = ugf / 1e6
echo "pm_deg = $&pm"
echo "ugf_mhz = $&ugf_mhz"
echo "t0_db = $&t0_db"

* curves for the datasheet
set wr_singlescale
set wr_vecnames
wrdata icf_loop.txt tdb tph

* loop gain at 10 hz with out held at 0.15, 0.3 and 0.45 v by the input
set levels = ( low mid high )
foreach n 1 2 3
  let half = 7.5m * ($n - 2)
  let minus = -half
  alter vp dc = $&half
  alter vn dc = $&minus
  alter vprobe acmag=1
  alter iprobe acmag=0
  ac lin 1 10 10
  let tvl = real(-v(out) / (v(out) + 1))
  set tv_value = $&tvl
  alter vprobe acmag=0
  alter iprobe acmag=1
  ac lin 1 10 10
  let til = real(-(1 + i(vprobe)) / i(vprobe))
  let tl = ($tv_value * til - 1) / ($tv_value + til + 2)
  echo "t0_$levels[$n] = $&tl"
  op
  let outl = v(out)
  echo "out_v_$levels[$n] = $&outl"
end
.endc
.end
