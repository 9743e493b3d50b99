.subckt divider out fb vref vss
* r1, nine units in series
xr1a out n1 vss rppd w=1u l=77.6u
xr1b n1 n2 vss rppd w=1u l=77.6u
xr1c n2 n3 vss rppd w=1u l=77.6u
xr1d n3 n4 vss rppd w=1u l=77.6u
xr1e n4 n5 vss rppd w=1u l=77.6u
xr1f n5 n6 vss rppd w=1u l=77.6u
xr1g n6 n7 vss rppd w=1u l=77.6u
xr1h n7 n8 vss rppd w=1u l=77.6u
xr1i n8 fb vss rppd w=1u l=77.6u

* r2
xr2 fb vref vss rppd w=1u l=77.6u
.ends divider
