* gm_core written twice
.subckt gm_core vdd vss inp inn
X0 xin_xp inp xin_vap xin_vap sg13_lv_pmos w=10u l=0.5u
.ends gm_core
.subckt gm_core vdd vss inp inn
X0 xin_xp inp xin_vap xin_vap sg13_lv_pmos w=10u l=0.5u
.ends gm_core
