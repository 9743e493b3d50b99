chop_post tone case, gain 10 with 2nd and 3rd harmonics at 10 khz

vref vref 0 0.6
vp inp 0 sin(0.3 7.5m 10k)
vn inn 0 sin(0.3 -7.5m 10k)
bout out 0 v = v(vref) + 10 * (v(inp) - v(inn)) + 1.5m * sin(4 * pi * 10k * time) + 0.75m * cos(6 * pi * 10k * time)
rout out 0 1k

* edges of an unrelated pulse make the time steps uneven
vclk clk 0 pulse(0 1.2 0 10n 10n 5u 23u)
rclk clk 0 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1u 300u 90u 2u
wrdata tone.dat v(out) v(vref) v(inp) v(inn)
.endc
.end
