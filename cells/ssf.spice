.subckt ssf vdd vss inp inn op on vbp vbn vbc mlp mln casp casn

* on is the ml of the inp half and sinks ib - vd/r. swapping op and on makes the
* amplifier loop positive, so it latches to a rail.

* each ml reaches its cascode through the chopper ch3 (mlp to casp, mln to casn while it
* passes straight), so mf reaches its own cascode through an always-on copy of that switch.

* inp half
xmsu1p vap vbp vdd vdd sg13_lv_pmos w=80u l=4u ng=8 $ p unit, two give 2*ib
xmsu2p vap vbp vdd vdd sg13_lv_pmos w=80u l=4u ng=8 $ p unit, two give 2*ib
xmsu3p vap vbp vdd vdd sg13_lv_pmos w=40u l=4u ng=4 $ p half unit, the driver's extra half ib
xmdp xp inp vap vap sg13_lv_pmos w=180u l=1.5u ng=18 $ w/l 120, weak inversion, vsg holds 0.2 v of vsd at sf 85 c
xmsp xp vbn vss vss sg13_lv_nmos w=24u l=4u ng=6 $ three n half units, 1.5*ib through the driver halves the noise of md and ms
xmfcp vap vbc mfsp vss sg13_lv_nmos w=12u l=0.5u ng=2 $ cascode, holds mf vds at one n-unit vgs plus ib*r whatever va does
xmfsp mfsp vdd mfp vss sg13_lv_nmos w=2u l=0.13u ng=1 $ same as a ch3 switch, so mf loses the vds that ml loses
xmlcp on vbc casp vss sg13_lv_nmos w=12u l=0.5u ng=2 $ cascode, same vds on ml as on mf
xmfp mfp xp vss vss sg13_lv_nmos w=45u l=6.6u ng=10 $ 297 um2 for the ml/mf copy, the gain sigma at slow_cold; w/l 6.8 keeps vgs low at sf 85 c
xmlp mlp xp vss vss sg13_lv_nmos w=45u l=6.6u ng=10 $ same as mf, its copy sets the cell gm

* inn half
xmsu1n van vbp vdd vdd sg13_lv_pmos w=80u l=4u ng=8 $ p unit, two give 2*ib
xmsu2n van vbp vdd vdd sg13_lv_pmos w=80u l=4u ng=8 $ p unit, two give 2*ib
xmsu3n van vbp vdd vdd sg13_lv_pmos w=40u l=4u ng=4 $ p half unit, the driver's extra half ib
xmdn xn inn van van sg13_lv_pmos w=180u l=1.5u ng=18 $ w/l 120, weak inversion, vsg holds 0.2 v of vsd at sf 85 c
xmsn xn vbn vss vss sg13_lv_nmos w=24u l=4u ng=6 $ three n half units, 1.5*ib through the driver halves the noise of md and ms
xmfcn van vbc mfsn vss sg13_lv_nmos w=12u l=0.5u ng=2 $ cascode, holds mf vds at one n-unit vgs plus ib*r whatever va does
xmfsn mfsn vdd mfn vss sg13_lv_nmos w=2u l=0.13u ng=1 $ same as a ch3 switch, so mf loses the vds that ml loses
xmlcn op vbc casn vss sg13_lv_nmos w=12u l=0.5u ng=2 $ cascode, same vds on ml as on mf
xmfn mfn xn vss vss sg13_lv_nmos w=45u l=6.6u ng=10 $ 297 um2 for the ml/mf copy, the gain sigma at slow_cold; w/l 6.8 keeps vgs low at sf 85 c
xmln mln xn vss vss sg13_lv_nmos w=45u l=6.6u ng=10 $ same as mf, its copy sets the cell gm

* degeneration, 5k
xr1 vap van vss rppd w=2u l=155.2u $ 20k, twice the unit width for matching, four in parallel
xr2 vap van vss rppd w=2u l=155.2u $ 20k, twice the unit width for matching, four in parallel
xr3 vap van vss rppd w=2u l=155.2u $ 20k, twice the unit width for matching, four in parallel
xr4 vap van vss rppd w=2u l=155.2u $ 20k, twice the unit width for matching, four in parallel
xr5 vap van vss rppd w=2u l=155.2u $ 20k, twice the unit width for matching, four in parallel

.ends ssf
