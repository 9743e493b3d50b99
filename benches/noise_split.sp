bulsia input-referred noise by device, two bands

.include ../cells/bulsia.spice

vdd vdd 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 1k noisy=0
xdut vdd 0 en inp inn vref out 0 0 bulsia
cload out 0 2p

* source resistors are kept noiseless so that only the amplifier is counted
vcm cm 0 0.3
vp inp_src cm dc 0 ac 1
vn inn_src cm dc 0
rp inp_src inp 1k noisy=0
rn inn_src inn 1k noisy=0
vref vref_src 0 0.3
rref vref_src vref 100 noisy=0

.control
* one summary a band, so that every device's integral is printed
noise v(out) vp dec 20 10 10k 1
setplot noise2
print all > noise_low.txt
noise v(out) vp dec 20 10k 1meg 1
setplot noise4
print all > noise_high.txt
.endc
.end
