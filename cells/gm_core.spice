.include ssf.spice
.include divider.spice
.include chopper.spice

.subckt gm_core vdd vss inp inn out vref sa sb vbp vbn vbc p1 p2 m1 m2 corr_p corr_n
* input cell: on to sa, op to sb
xch1 inp inn inp_c inn_c p1 p2 vss chopper
xin vdd vss inp_c inn_c sb sa vbp vbn vbc corr_p corr_n in_casp in_casn ssf
xch3_in corr_p corr_n in_casp in_casn m1 m2 vss chopper

* output cell: fb against vref, op to sa, on to sb
xch2 fb vref_r fb_c vref_c p1 p2 vss chopper
xvref_1 vref vref_r vss rppd w=1u l=77.6u $ three in parallel near r1 || r2 of the divider, so ch2's charge stays common mode
xvref_2 vref vref_r vss rppd w=1u l=77.6u $ matches xvref_1
xvref_3 vref vref_r vss rppd w=1u l=77.6u $ matches xvref_1
xout vdd vss fb_c vref_c sa sb vbp vbn vbc out_mlp out_mln out_casp out_casn ssf
xch3_out out_mlp out_mln out_casp out_casn m1 m2 vss chopper

xdiv out fb vref vss divider
.ends gm_core
