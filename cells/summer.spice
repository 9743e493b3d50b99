.subckt summer vdd vss en sa sb out vbn vref m1n m2n

* pmos mirror, cascoded
xmirror_a1 na sa vdd vdd sg13_lv_pmos w=30u l=1.5u ng=2 $ gm/id 16 at tt, vsg 0.50 V at ss -40 C
xmirror_a2 na sa vdd vdd sg13_lv_pmos w=30u l=1.5u ng=2 $ split for common centroid
xmirror_b1 nb sa vdd vdd sg13_lv_pmos w=30u l=1.5u ng=2 $ matches the sa side
xmirror_b2 nb sa vdd vdd sg13_lv_pmos w=30u l=1.5u ng=2 $ matches the sa side
xcasc_a sa vbcp ca vdd sg13_lv_pmos w=30u l=0.5u ng=2 $ same vsd on both mirror sides
xcasc_b sb vbcp cb vdd sg13_lv_pmos w=30u l=0.5u ng=2 $ r_sb times its gm*ro, for the loop gain at the ends of the output range

* ch4: the mirror sides swap below the cascodes, so their mismatch is chopped and sa, sb never are
xstraight_a na m1n ca vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ small for its charge, which reaches sb; 1 kohm, 20 mv of mirror vsd at tt
xstraight_b nb m1n cb vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ matches xstraight_a, so both sides lose the same vsd
xcross_a na m2n cb vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ matches xstraight_a
xcross_b nb m2n ca vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ matches xstraight_a

* cascode bias, a replica of the cascode lifted off vdd by ib*2r
xlift_1 vdd nlift1 vss rppd w=1u l=77.6u $ rppd unit
xlift_2 nlift1 nlift vss rppd w=1u l=77.6u $ rppd unit, 160 mV of mirror vsd at tt, tracks the bias
xreplica vbcp vbcp nlift vdd sg13_lv_pmos w=7.5u l=0.5u ng=1 $ a quarter of a cascode at a quarter of its current
xcasbias vbcp vbn vss vss sg13_lv_nmos w=8u l=4u ng=2 $ n half unit, 4 uA

* class-a output
xdrive_1 out sb ndrive vdd sg13_lv_pmos w=30u l=1.5u ng=2 $ mirror density, so sb rests at sa
xdrive_2 out sb ndrive vdd sg13_lv_pmos w=30u l=1.5u ng=2 $ pair gm 232 uS at ff 85 C
xsupply ndrive hold vdd vdd sg13_lv_pmos w=14u l=0.13u ng=2 $ about 0.1 kohm, 3 mV at 23 uA; cuts the output device while held
xsink_1 out vbn nsink vss sg13_lv_nmos w=16u l=4u ng=4 $ n unit, 8 uA
xsink_2 out vbn nsink vss sg13_lv_nmos w=16u l=4u ng=4 $ n unit, 8 uA

* power-down and release: while en is low, and for a few us after it rises, the output device is cut,
* out is clamped to vref, sb is held at sa and the sink is off; all are released at once when the timer runs out
xoff sb en vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1 $ weak, lifts sb slowly so that no kick reaches out through cc
xpre sb ready sa vdd sg13_lv_pmos w=10u l=0.13u ng=1 $ sb at sa while held, against the 2.5 uA error current at ss -40 C
xclamp out hold vref vss sg13_lv_nmos w=2u l=0.13u ng=1 $ out at vref while held, takes the cc kick of either edge
xsinkoff nsink ready vss vss sg13_lv_nmos w=8u l=0.13u ng=2 $ 2 mv at 23 ua, stacks the sink so that its leakage no longer pulls out below vref
xreset delay en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ clears the timer at once when en falls
xtimer delay vbn vss vss sg13_lv_nmos w=0.5u l=8u ng=1 $ 1/64 of an n unit, about 0.13 ua, discharges the timer
xtimecap vss delay vss vss sg13_lv_nmos w=10u l=10u ng=1 $ 0.9 pf of gate, with xtimer a few us
xsettled_p settled delay vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 $ slow input edge, long gates for little crossing current
xsettled_n settled delay vss vss sg13_lv_nmos w=0.5u l=1u ng=1 $ matches xsettled_p
xhold_p hold settled vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ sharpens the edge
xhold_n hold settled vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ sharpens the edge
xready_p ready hold vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ drives xsinkoff and xpre
xready_n ready hold vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ drives xsinkoff and xpre

* miller compensation
xnull sb comp vss rppd w=1u l=77.6u $ rppd unit, 20 kohm puts a left-half-plane zero near 7 mhz against the output cell's follower pole
xmiller comp out cap_cmim w=44.7u l=44.7u $ 3 pF, bottom plate on the driven out node

.ends summer
