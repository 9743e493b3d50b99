* a flat gm_core as extraction writes it: devices renumbered, some with drain and source swapped, wiring capacitance
.subckt gm_core vdd vss inp inn out vref sa sb vbp vbn vbc
x1 xin_vap vbp vdd vdd sg13_lv_pmos w=80u l=4u ng=8
x2 xin_xp inp xin_vap xin_vap sg13_lv_pmos w=120u l=0.5u ng=12
x3 vss vbn xin_xp vss sg13_lv_nmos w=16u l=4u ng=4
x4 a_1_2# vbc xin_vap vss sg13_lv_nmos w=12u l=0.5u ng=2
x5 sa vbc a_3_4# vss sg13_lv_nmos w=12u l=0.5u ng=2
x6 vss xin_xp a_1_2# vss sg13_lv_nmos w=6u l=2.7u ng=2
x7 a_3_4# xin_xp vss vss sg13_lv_nmos w=6u l=2.7u ng=2
x8 xin_van vbp vdd vdd sg13_lv_pmos w=80u l=4u ng=8
x9 xin_xn inn xin_van xin_van sg13_lv_pmos w=120u l=0.5u ng=12
x10 xin_xn vbn vss vss sg13_lv_nmos w=16u l=4u ng=4
x11 xin_van vbc a_5_6# vss sg13_lv_nmos w=12u l=0.5u ng=2
x12 sb vbc a_7_8# vss sg13_lv_nmos w=12u l=0.5u ng=2
x13 a_5_6# xin_xn vss vss sg13_lv_nmos w=6u l=2.7u ng=2
x14 a_7_8# xin_xn vss vss sg13_lv_nmos w=6u l=2.7u ng=2
x15 xout_vap vbp vdd vdd sg13_lv_pmos w=80u l=4u ng=8
x16 xout_xp fb xout_vap xout_vap sg13_lv_pmos w=120u l=0.5u ng=12
x17 xout_xp vbn vss vss sg13_lv_nmos w=16u l=4u ng=4
x18 xout_vap vbc a_9_10# vss sg13_lv_nmos w=12u l=0.5u ng=2
x19 sb vbc a_11_12# vss sg13_lv_nmos w=12u l=0.5u ng=2
x20 a_9_10# xout_xp vss vss sg13_lv_nmos w=6u l=2.7u ng=2
x21 a_11_12# xout_xp vss vss sg13_lv_nmos w=6u l=2.7u ng=2
x22 xout_van vbp vdd vdd sg13_lv_pmos w=80u l=4u ng=8
x23 xout_xn vref xout_van xout_van sg13_lv_pmos w=120u l=0.5u ng=12
x24 xout_xn vbn vss vss sg13_lv_nmos w=16u l=4u ng=4
x25 xout_van vbc a_13_14# vss sg13_lv_nmos w=12u l=0.5u ng=2
x26 sa vbc a_15_16# vss sg13_lv_nmos w=12u l=0.5u ng=2
x27 vss xout_xn a_13_14# vss sg13_lv_nmos w=6u l=2.7u ng=2
x28 a_15_16# xout_xn vss vss sg13_lv_nmos w=6u l=2.7u ng=2
x29 xin_vap xin_van vss rppd w=1u l=77.6u
x30 xout_vap xout_van vss rppd w=1u l=77.6u
x31 out fb vss rppd w=1u l=77.6u
x32 fb vref vss rppd w=1u l=77.6u
c1 xin_xp vss 3.1f
c2 xin_vap xin_xp 0.4f
c3 xout_xn vss 2.9f
.ends gm_core
