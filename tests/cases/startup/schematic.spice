* The cells of bench startup
* bias
.subckt bias vdd vss en vbp vbn vbc
xinvp enb en vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1
xinvn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xdiode vbp vbp vdd vdd sg13_lv_pmos w=40u l=4u ng=4
xmirror vbn vbp vdd vdd sg13_lv_pmos w=39u l=4u ng=4
xref vbn vbn vss vss sg13_lv_nmos w=8u l=4u ng=2
xwide1 vbp vbn ndeg vss sg13_lv_nmos w=8u l=4u ng=2
xwide2 vbp vbn ndeg vss sg13_lv_nmos w=8u l=4u ng=2
xwide3 vbp vbn ndeg vss sg13_lv_nmos w=8u l=4u ng=2
xwide4 vbp vbn ndeg vss sg13_lv_nmos w=8u l=4u ng=2
xwide5 vbp vbn ndeg vss sg13_lv_nmos w=8u l=4u ng=2
xwide6 vbp vbn ndeg vss sg13_lv_nmos w=8u l=4u ng=2
xwide7 vbp vbn ndeg vss sg13_lv_nmos w=8u l=4u ng=2
xwide8 vbp vbn ndeg vss sg13_lv_nmos w=8u l=4u ng=2
xseries ndeg nshunt vss rppd w=1u l=77.6u
xshunt1 nshunt nfoot vss rppd w=1u l=77.6u
xshunt2 nshunt nfoot vss rppd w=1u l=77.6u
xshunt3 nshunt nfoot vss rppd w=1u l=77.6u
xshunt4 nshunt nfoot vss rppd w=1u l=77.6u
xfoot nfoot en vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xsense nstart vbn vbp vdd sg13_lv_pmos w=0.15u l=20u ng=1
xsink nstart vbn vss vss sg13_lv_nmos w=2u l=4u ng=1
xkick vbp nstart nkick vss sg13_lv_nmos w=1u l=0.13u ng=1
xkicken nkick en vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xcasp vbc vbp vdd vdd sg13_lv_pmos w=40u l=4u ng=4
xcastop vbc vbc ncas vss sg13_lv_nmos w=6u l=0.5u ng=1
xcasbot ncas ncas nlift vss sg13_lv_nmos w=8u l=4u ng=2
xcaslift nlift vss vss rppd w=1u l=77.6u
xpullup vbp en vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1
xpulldown vbn enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xcasdown vbc enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
cwirep vbp vss 20f
cwiren vbn vss 20f
cwirec vbc vss 20f
cwireres ndeg vss 10f
.ends bias
