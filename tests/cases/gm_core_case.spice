* a gm_core-shaped netlist for the probe rewrite; devices only, no sizes that matter
.subckt ssf vdd vss inp inn op on vbp vbn vbc
xmsu_p vap vbp vdd vdd sg13_lv_pmos w=80u l=4u ng=8
xmd_p xp inp vap vap sg13_lv_pmos w=120u l=0.5u ng=12
xms_p xp vbn vss vss sg13_lv_nmos w=16u l=4u ng=4
xmfc_p vap vbc mfp vss sg13_lv_nmos w=12u l=0.5u ng=2
xmlc_p on vbc mlp vss sg13_lv_nmos w=12u l=0.5u ng=2
xmf_p mfp xp vss vss sg13_lv_nmos
+ w=6u l=2.7u ng=2
xml_p mlp xp vss vss sg13_lv_nmos w=6u l=2.7u ng=2
xmsu_n van vbp vdd vdd sg13_lv_pmos w=80u l=4u ng=8
xmd_n xn inn van van sg13_lv_pmos w=120u l=0.5u ng=12
xms_n xn vbn vss vss sg13_lv_nmos w=16u l=4u ng=4
xmfc_n van vbc mfn vss sg13_lv_nmos w=12u l=0.5u ng=2
xmlc_n op vbc mln vss sg13_lv_nmos w=12u l=0.5u ng=2
xmf_n mfn xn vss vss sg13_lv_nmos w=6u l=2.7u ng=2
xml_n mln xn vss vss sg13_lv_nmos w=6u l=2.7u ng=2
xr1 vap van vss rppd w=1u l=77.6u
cwire vap vss 10f
.ends ssf

.subckt divider out fb vref vss
xr1 out fb vss rppd w=1u l=77.6u
xr2 fb vref vss rppd w=1u l=77.6u
.ends divider

.subckt gm_core vdd vss inp inn out vref sa sb vbp vbn vbc
xin vdd vss inp inn sb sa vbp vbn vbc ssf
xout vdd vss fb vref sa sb vbp vbn vbc ssf
xdiv out fb vref vss divider
.ends gm_core
