.subckt chopper a b ya yb p1 p2 vss

* straight while p1 is high
xpass_a ya p1 a vss sg13_lv_nmos w=2u l=0.13u ng=1 $ 1 kohm at slow_cold against 2 pf of md gate, 2 ns
xpass_b yb p1 b vss sg13_lv_nmos w=2u l=0.13u ng=1 $ matches xpass_a, so both inputs take equal charge

* crossed while p2 is high
xcross_a yb p2 a vss sg13_lv_nmos w=2u l=0.13u ng=1 $ matches xpass_a
xcross_b ya p2 b vss sg13_lv_nmos w=2u l=0.13u ng=1 $ matches xpass_a
.ends chopper
