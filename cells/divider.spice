.subckt divider out fb vref vss
* r1, three units in series
xr1a out n1 vss rppd w=1u l=77.6u
xr1b n1 n2 vss rppd w=1u l=77.6u
xr1c n2 fb vss rppd w=1u l=77.6u

* r2, three units in parallel
xr2a fb vref vss rppd w=1u l=77.6u
xr2b fb vref vss rppd w=1u l=77.6u
xr2c fb vref vss rppd w=1u l=77.6u
.ends divider
