* gm_core, extracted by Magic
.subckt gm_core vdd vss inp inn sa sb
X0 xin_xp inp xin_vap xin_vap sg13_lv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.5u
X1 xin_xn inn xin_van xin_van sg13_lv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u
+ w=10u l=0.5u
X2 xin_vap xin_van vss rppd l=77.6u w=1u b=0
X3 xin_xp vbn vss vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=4u
Cw0 xin_vap vss 1.2e-15
Cw1 xin_van sa 3.4e-17
Rfloat0 net_91_5_10 0 1e15
.ends gm_core
