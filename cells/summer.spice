.subckt summer vdd vss en sa sb out vbn

* pmos mirror, cascoded
xmirror_a1 na sa vdd vdd sg13_lv_pmos w=30u l=1.5u ng=2 $ gm/id 16 at tt, vsg 0.50 V at ss -40 C
xmirror_a2 na sa vdd vdd sg13_lv_pmos w=30u l=1.5u ng=2 $ split for common centroid
xmirror_b1 nb sa vdd vdd sg13_lv_pmos w=30u l=1.5u ng=2 $ matches the sa side
xmirror_b2 nb sa vdd vdd sg13_lv_pmos w=30u l=1.5u ng=2 $ matches the sa side
xcasc_a sa vbcp na vdd sg13_lv_pmos w=30u l=0.5u ng=2 $ same vsd on both mirror sides
xcasc_b sb vbcp nb vdd sg13_lv_pmos w=30u l=0.5u ng=2 $ r_sb times its gm*ro, for the loop gain at the ends of the output range

* cascode bias, a replica of the cascode lifted off vdd by ib*2r
xlift_1 vdd nlift1 vss rppd w=1u l=77.6u $ rppd unit
xlift_2 nlift1 nlift vss rppd w=1u l=77.6u $ rppd unit, 160 mV of mirror vsd at tt, tracks the bias
xreplica vbcp vbcp nlift vdd sg13_lv_pmos w=7.5u l=0.5u ng=1 $ a quarter of a cascode at a quarter of its current
xcasbias vbcp vbn vss vss sg13_lv_nmos w=8u l=4u ng=2 $ n half unit, 4 uA

* class-a output
xdrive_1 out sb vdd vdd sg13_lv_pmos w=30u l=1.5u ng=2 $ mirror density, so sb rests at sa
xdrive_2 out sb vdd vdd sg13_lv_pmos w=30u l=1.5u ng=2 $ pair gm 232 uS at ff 85 C
xsink_1 out vbn nsink vss sg13_lv_nmos w=16u l=4u ng=4 $ n unit, 8 uA
xsink_2 out vbn nsink vss sg13_lv_nmos w=16u l=4u ng=4 $ n unit, 8 uA

* power-down, holds the output device off so that out rests at vref through the divider
xoff sb en vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 $ minimum, leaks a few na into sb while enabled
xsinkoff nsink en vss vss sg13_lv_nmos w=8u l=0.13u ng=2 $ 2 mv at 23 ua, stacks the sink so that its leakage no longer pulls out below vref

* miller compensation
xnull sb comp vss rppd w=1u l=77.6u $ rppd unit, 20 kohm puts a left-half-plane zero near 7 mhz against the output cell's follower pole
xmiller comp out cap_cmim w=44.7u l=44.7u $ 3 pF, bottom plate on the driven out node

.ends summer
