* gm_core, extracted by Magic
.subckt gm_core vdd vss inp inn sa sb
X0 xin_xp inp xin_vap xin_vap sg13_lv_pmos w=10u l=0.5u
X1 xin_xn inn xin_van xin_van sg13_lv_pmos w=10u l=0.5u
@@ a line that no simulator reads
.ends gm_core
