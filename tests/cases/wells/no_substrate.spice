* gm_core with its ground named gnd
.subckt gm_core vdd gnd inp inn
X0 xin_xp inp xin_vap xin_vap sg13_lv_pmos w=10u l=0.5u
X1 xin_xn inn xin_van xin_van sg13_lv_pmos w=10u l=0.5u
.ends gm_core
