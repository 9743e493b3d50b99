.subckt ssf vdd vss inp inn op on vbp vbn vbc

* on is the ml of the inp half and sinks ib - vd/r. swapping op and on makes the
* amplifier loop positive, so it latches to a rail.

* inp half
xmsu1p vap vbp vdd vdd sg13_lv_pmos w=80u l=4u ng=8 $ p unit, two give 2*ib
xmsu2p vap vbp vdd vdd sg13_lv_pmos w=80u l=4u ng=8 $ p unit, two give 2*ib
xmdp xp inp vap vap sg13_lv_pmos w=60u l=0.5u ng=6 $ w/l 120 for low vsg, msu headroom at ss -40 c
xmsp xp vbn vss vss sg13_lv_nmos w=16u l=4u ng=4 $ n unit, sinks ib
xmfcp vap vbc mfp vss sg13_lv_nmos w=12u l=0.5u ng=2 $ cascode, holds mf vds at one n-unit vgs plus ib*r whatever va does
xmlcp on vbc mlp vss sg13_lv_nmos w=12u l=0.5u ng=2 $ cascode, same vds on ml as on mf
xmfp mfp xp vss vss sg13_lv_nmos w=30u l=6.6u ng=10 $ gm/id 10, sized for loop crossover and phase margin
xmlp mlp xp vss vss sg13_lv_nmos w=30u l=6.6u ng=10 $ same as mf, copies its current

* inn half
xmsu1n van vbp vdd vdd sg13_lv_pmos w=80u l=4u ng=8 $ p unit, two give 2*ib
xmsu2n van vbp vdd vdd sg13_lv_pmos w=80u l=4u ng=8 $ p unit, two give 2*ib
xmdn xn inn van van sg13_lv_pmos w=60u l=0.5u ng=6 $ w/l 120 for low vsg, msu headroom at ss -40 c
xmsn xn vbn vss vss sg13_lv_nmos w=16u l=4u ng=4 $ n unit, sinks ib
xmfcn van vbc mfn vss sg13_lv_nmos w=12u l=0.5u ng=2 $ cascode, holds mf vds at one n-unit vgs plus ib*r whatever va does
xmlcn op vbc mln vss sg13_lv_nmos w=12u l=0.5u ng=2 $ cascode, same vds on ml as on mf
xmfn mfn xn vss vss sg13_lv_nmos w=30u l=6.6u ng=10 $ gm/id 10, sized for loop crossover and phase margin
xmln mln xn vss vss sg13_lv_nmos w=30u l=6.6u ng=10 $ same as mf, copies its current

* degeneration, 10k
xr1 vap van vss rppd w=2u l=155.2u $ 20k unit, two in parallel
xr2 vap van vss rppd w=2u l=155.2u $ 20k unit, two in parallel

.ends ssf
