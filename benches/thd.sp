bulsia thd at 30 mvpp differential, 10 khz, 2 pF

.include ../cells/bulsia.spice

vdd vdd 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 1k
xdut vdd 0 en inp inn vref out 0 0 bulsia
cload out 0 2p

vcm cm 0 0.3
vp inp_src cm sin(0 7.5m 10k)
vn inn_src cm sin(0 -7.5m 10k)
rp inp_src inp 1k
rn inn_src inn 1k
vref vref_src 0 0.3
rref vref_src vref 100

* klu and 1 Tohm from every node to ground, because without them the gate netlist of chopclk leaves
* some operating points and edges without convergence
.options klu rshunt=1e12
.control
save out
tran 10n 300u 100u 10n
linearize v(out)

* fourier coefficients over two whole periods, harmonics 2 to 9
let omega = 2 * pi * 10k
let n = length(time) - 1
let y = v(out)[0,n-1]
let tk = time[0,n-1]
let c1 = 2 * mean(y * cos(omega * tk))
let s1 = 2 * mean(y * sin(omega * tk))
let fundamental = c1 * c1 + s1 * s1
let harmonics = 0
let k = 2
while k < 10
  let ck = 2 * mean(y * cos(k * omega * tk))
  let sk = 2 * mean(y * sin(k * omega * tk))
  let harmonics = harmonics + ck * ck + sk * sk
  let k = k + 1
end
let thd = 10 * log10(harmonics / fundamental)
let amplitude = sqrt(fundamental)
echo "thd_db = $&thd"
echo "amplitude_v = $&amplitude"
.endc
.end
