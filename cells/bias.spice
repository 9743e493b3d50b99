.subckt bias vdd vss en vbp vbn vbc

* enable inverter
xinvp enb en vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 $ drives two gates, long for leakage
xinvn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ drives one gate, short nmos leaks least

* p mirror
xdiode vbp vbp vdd vdd sg13_lv_pmos w=40u l=4u ng=4 $ p half unit, sets vbp at 4 ua
xmirror vbn vbp vdd vdd sg13_lv_pmos w=39u l=4u ng=4 $ 2.5 % narrow to offset its higher vsd

* n pair, ratio 1 to 8
xref vbn vbn vss vss sg13_lv_nmos w=8u l=4u ng=2 $ n half unit, sets vbn at 4 ua
xwide1 vbp vbn ndeg vss sg13_lv_nmos w=8u l=4u ng=2 $ n half unit, ratio device
xwide2 vbp vbn ndeg vss sg13_lv_nmos w=8u l=4u ng=2 $ n half unit, ratio device
xwide3 vbp vbn ndeg vss sg13_lv_nmos w=8u l=4u ng=2 $ n half unit, ratio device
xwide4 vbp vbn ndeg vss sg13_lv_nmos w=8u l=4u ng=2 $ n half unit, ratio device
xwide5 vbp vbn ndeg vss sg13_lv_nmos w=8u l=4u ng=2 $ n half unit, ratio device
xwide6 vbp vbn ndeg vss sg13_lv_nmos w=8u l=4u ng=2 $ n half unit, ratio device
xwide7 vbp vbn ndeg vss sg13_lv_nmos w=8u l=4u ng=2 $ n half unit, ratio device
xwide8 vbp vbn ndeg vss sg13_lv_nmos w=8u l=4u ng=2 $ n half unit, ratio device

* degeneration, 25 kohm
xseries ndeg nshunt vss rppd w=1u l=77.6u $ project rppd unit
xshunt1 nshunt nfoot vss rppd w=1u l=77.6u $ project rppd unit
xshunt2 nshunt nfoot vss rppd w=1u l=77.6u $ project rppd unit
xshunt3 nshunt nfoot vss rppd w=1u l=77.6u $ project rppd unit
xshunt4 nshunt nfoot vss rppd w=1u l=77.6u $ project rppd unit
xfoot nfoot en vss vss sg13_lv_nmos w=4u l=0.13u ng=1 $ about 160 ohm, cuts ratio-device leakage when disabled

* start-up
xsense nstart vbn vbp vdd sg13_lv_pmos w=0.15u l=20u ng=1 $ source on vbp, so it starves once running, weak as it only charges a gate
xsink nstart vbn vss vss sg13_lv_nmos w=2u l=4u ng=1 $ quarter of n half unit, outruns xsense
xkick vbp nstart nkick vss sg13_lv_nmos w=1u l=0.13u ng=1 $ short nmos leaks least once off
xkicken nkick en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ blocks start-up when disabled

* cascode bias, an n half unit under a diode matched to the ssf cascodes
xcasp vbc vbp vdd vdd sg13_lv_pmos w=40u l=4u ng=4 $ p half unit, 4 ua
xcastop vbc vbc ncas vss sg13_lv_nmos w=6u l=0.5u ng=1 $ half a cascode at half its current, same vgs
xcasbot ncas ncas nlift vss sg13_lv_nmos w=8u l=4u ng=2 $ n half unit, mf and ml sit one n-unit vgs plus ib*r up
xcaslift nlift vss vss rppd w=1u l=77.6u $ rppd unit, about 80 mV of vds margin on mf and ml at ff 85 c

* power-down
xpullup vbp en vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 $ clears vbp, long for leakage
xpulldown vbn enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ clears vbn, short nmos leaks least
xcasdown vbc enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ clears vbc, cuts every ml branch when off
.ends bias
