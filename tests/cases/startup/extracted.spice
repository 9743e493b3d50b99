* bias as extraction writes it: fingers split, devices renumbered, some with drain and source swapped, unlabelled nets unnamed, wiring capacitance
.subckt bias vdd vss en vbp vbn vbc
X0 vbp vbn ndeg vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=4u pre_layout=0
X1 net_9_3_30_605 vbc vbc vss sg13_lv_nmos ad=1.14p pd=6.38u as=1.14p ps=6.38u w=6u l=0.5u pre_layout=0
X2 vbp vbn ndeg vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=4u pre_layout=0
X3 vbp vbn ndeg vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=4u pre_layout=0
X4 vss vbn vbn vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=4u pre_layout=0
X5 vbn net_3_12_8_405 vss vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
X6 vbn vbn vss vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=4u pre_layout=0
X7 ndeg vbn vbp vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=4u pre_layout=0
X8 vss en nfoot vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0
X9 ndeg net_61_44_2_215 vss rppd l=77.6u w=1u b=0
X10 net_12_02_33_4 vss vss rppd l=77.6u w=1u b=0
X11 net_61_44_2_215 nfoot vss rppd l=77.6u w=1u b=0
X12 net_61_44_2_215 nfoot vss rppd l=77.6u w=1u b=0
X13 vdd vbp vbn vdd sg13_lv_pmos ad=1.853p pd=10.13u as=1.853p ps=10.13u w=9.75u l=4u pre_layout=0
X14 net_3_12_8_405 en vdd vdd sg13_lv_pmos ad=0.145p pd=0.88u as=0.145p ps=0.88u w=0.5u l=0.5u pre_layout=0
X15 vbc vbp vdd vdd sg13_lv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=4u pre_layout=0
X16 vbp vbn ndeg vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=4u pre_layout=0
X17 vbp vbn ndeg vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=4u pre_layout=0
X18 vbp vbn ndeg vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=4u pre_layout=0
X19 vbc vbp vdd vdd sg13_lv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=4u pre_layout=0
X20 vbp en vdd vdd sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u pre_layout=0
X21 ndeg vbn vbp vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=4u pre_layout=0
X22 vbc net_3_12_8_405 vss vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
X23 net_61_44_2_215 nfoot vss rppd l=77.6u w=1u b=0
X24 vbc vbp vdd vdd sg13_lv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=4u pre_layout=0
X25 vbp vbn ndeg vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=4u pre_layout=0
X26 vss en net_3_12_8_405 vss sg13_lv_nmos ad=0.145p pd=0.88u as=0.145p ps=0.88u w=0.5u l=0.13u pre_layout=0
X27 net_18_76_21_9 nstart vbp vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
X28 vbp vbn ndeg vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=4u pre_layout=0
X29 nstart vbn vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=4u pre_layout=0
X30 vbn vbp vdd vdd sg13_lv_pmos ad=1.853p pd=10.13u as=1.853p ps=10.13u w=9.75u l=4u pre_layout=0
X31 net_9_3_30_605 net_9_3_30_605 net_12_02_33_4 vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=4u pre_layout=0
X32 vbp vbn ndeg vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=4u pre_layout=0
X33 vbp vbn ndeg vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=4u pre_layout=0
X34 vbp vbp vdd vdd sg13_lv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=4u pre_layout=0
X35 vbp vbp vdd vdd sg13_lv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=4u pre_layout=0
X36 vbp vbn ndeg vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=4u pre_layout=0
X37 net_61_44_2_215 nfoot vss rppd l=77.6u w=1u b=0
X38 net_9_3_30_605 net_9_3_30_605 net_12_02_33_4 vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=4u pre_layout=0
X39 net_18_76_21_9 en vss vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
X40 vbp vbn ndeg vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=4u pre_layout=0
X41 vdd vbp vbn vdd sg13_lv_pmos ad=1.853p pd=10.13u as=1.853p ps=10.13u w=9.75u l=4u pre_layout=0
X42 nstart vbn vbp vdd sg13_lv_pmos ad=0.0435p pd=0.53u as=0.0435p ps=0.53u w=0.15u l=20u pre_layout=0
X43 vbp vbp vdd vdd sg13_lv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=4u pre_layout=0
X44 vbp vbp vdd vdd sg13_lv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=4u pre_layout=0
X45 vbc vbp vdd vdd sg13_lv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=4u pre_layout=0
X46 vbp vbn ndeg vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=4u pre_layout=0
X47 vbn vbp vdd vdd sg13_lv_pmos ad=1.853p pd=10.13u as=1.853p ps=10.13u w=9.75u l=4u pre_layout=0
X48 vbp vbn ndeg vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=4u pre_layout=0
Cw0 vbp vss 2.1374e-14
Cw1 vbn vss 1.8821e-14
Cw2 vbc vss 1.5097e-14
Cw3 ndeg vss 7.462e-15
Cw4 nstart vss 1.1305e-15
Cw5 nstart vbp 2.604e-16
Cw6 net_18_76_21_9 vss 6.81e-16
Cw7 net_3_12_8_405 vss 2.2457e-15
Cw8 net_40_1_2_3 vss 1.2211e-14
Cw9 net_40_1_2_3 ndeg 3.35e-16
Rfloat0 net_40_1_2_3 0 1e15
.ends bias
