.subckt rrl vdd vss run sense vref corr_p corr_n m1 m2 m1n m2n vbn

* bias chain, running while the amplifier is enabled, so that vbpr and vcr are ready when run rises
xbdiode vbpr vbpr vdd vdd sg13_lv_pmos w=0.5u l=16u ng=1 $ dense, so that the p cascodes leave drain room to the sources above them
xbsink1 vbpr vbn nb1 vss sg13_lv_nmos w=4u l=4u ng=1 $ n half unit length, sixteen in series sink about 120 nA
xbsink2 nb1 vbn nb2 vss sg13_lv_nmos w=4u l=4u ng=1 $ n half unit length, sixteen in series sink about 120 nA
xbsink3 nb2 vbn nb3 vss sg13_lv_nmos w=4u l=4u ng=1 $ n half unit length, sixteen in series sink about 120 nA
xbsink4 nb3 vbn nb4 vss sg13_lv_nmos w=4u l=4u ng=1 $ n half unit length, sixteen in series sink about 120 nA
xbsink5 nb4 vbn nb5 vss sg13_lv_nmos w=4u l=4u ng=1 $ n half unit length, sixteen in series sink about 120 nA
xbsink6 nb5 vbn nb6 vss sg13_lv_nmos w=4u l=4u ng=1 $ n half unit length, sixteen in series sink about 120 nA
xbsink7 nb6 vbn nb7 vss sg13_lv_nmos w=4u l=4u ng=1 $ n half unit length, sixteen in series sink about 120 nA
xbsink8 nb7 vbn nb8 vss sg13_lv_nmos w=4u l=4u ng=1 $ n half unit length, sixteen in series sink about 120 nA
xbsink9 nb8 vbn nb9 vss sg13_lv_nmos w=4u l=4u ng=1 $ n half unit length, sixteen in series sink about 120 nA
xbsink10 nb9 vbn nb10 vss sg13_lv_nmos w=4u l=4u ng=1 $ n half unit length, sixteen in series sink about 120 nA
xbsink11 nb10 vbn nb11 vss sg13_lv_nmos w=4u l=4u ng=1 $ n half unit length, sixteen in series sink about 120 nA
xbsink12 nb11 vbn nb12 vss sg13_lv_nmos w=4u l=4u ng=1 $ n half unit length, sixteen in series sink about 120 nA
xbsink13 nb12 vbn nb13 vss sg13_lv_nmos w=4u l=4u ng=1 $ n half unit length, sixteen in series sink about 120 nA
xbsink14 nb13 vbn nb14 vss sg13_lv_nmos w=4u l=4u ng=1 $ n half unit length, sixteen in series sink about 120 nA
xbsink15 nb14 vbn nb15 vss sg13_lv_nmos w=4u l=4u ng=1 $ n half unit length, sixteen in series sink about 120 nA
xbsink16 nb15 vbn vss vss sg13_lv_nmos w=4u l=4u ng=1 $ n half unit length, sixteen in series sink about 120 nA
xrunp runb run vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ drives the p cut switches
xrunn runb run vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ drives the p cut switches

* integrator reference, a replica of the mirror input
xvsrc vcr vbpr vdd vdd sg13_lv_pmos w=0.5u l=64u ng=1 $ about 30 nA
xvcas vcr vcr nvr vss sg13_lv_nmos w=0.15u l=12u ng=1 $ same density as xshift, so vcr sits at ya
xvmir nvr nvr vss vss sg13_lv_nmos w=0.2u l=16u ng=1 $ same density as xmira
xvdec vdd vcr vdd vdd sg13_lv_pmos w=12u l=10u ng=1 $ decouples vcr, inverted channel

* sense, coupled to out and to vref
xcsense sense xs cap_cmim w=12.6u l=12.6u $ 240 fF, sets the sense gain 4*c*fchop
xcref vref xr cap_cmim w=12.6u l=12.6u $ matches xcsense so that vref moves are rejected
xsrcs nss vbpr vdd vdd sg13_lv_pmos w=0.5u l=16u ng=1 $ about 115 nA, 70 nA at slow_cold, above the 57 nA a 300 mVpp 250 kHz signal draws through xcsense
xsrcr nsr vbpr vdd vdd sg13_lv_pmos w=0.5u l=16u ng=1 $ matches xsrcs
xscuts xs runb nss vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ cuts the sense while run is low; on the drain side, so vbpr takes no kick
xscutr xr runb nsr vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ matches xscuts

* demodulator at the cascode sources
xdm1s xs m1n u1 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 $ small for charge injection
xdm1r xr m1n u2 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 $ small for charge injection
xdm2s xs m2n u2 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 $ small for charge injection
xdm2r xr m2n u1 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 $ small for charge injection
xcasa ya vbpr u1 vdd sg13_lv_pmos w=16u l=8u ng=2 $ sparse against xbdiode, leaves 0.2 V on xsrcs; long, as u1 and u2 must not differ
xcasb int vbpr u2 vdd sg13_lv_pmos w=16u l=8u ng=2 $ matches xcasa

* n mirror, chopped below its cascodes, its gate shifted one vgs below ya
xncasa ya vbn na vss sg13_lv_nmos w=16u l=8u ng=2 $ sparse, keeps na near 0.16 V
xncasb int vbn nb vss sg13_lv_nmos w=16u l=8u ng=2 $ matches xncasa
xch1a na m1 c1a vss sg13_lv_nmos w=0.15u l=1u ng=1 $ small for charge injection
xch1b nb m1 c1b vss sg13_lv_nmos w=0.15u l=1u ng=1 $ small for charge injection
xch2a na m2 c2a vss sg13_lv_nmos w=0.15u l=1u ng=1 $ small for charge injection
xch2b nb m2 c2b vss sg13_lv_nmos w=0.15u l=1u ng=1 $ small for charge injection
xnov1a c1a m2n ma vss sg13_lv_nmos w=0.15u l=1u ng=1 $ opens during the overlap, as shorting na to nb there costs dc gain
xnov1b c1b m2n mb vss sg13_lv_nmos w=0.15u l=1u ng=1 $ opens during the overlap
xnov2a c2a m1n mb vss sg13_lv_nmos w=0.15u l=1u ng=1 $ opens during the overlap
xnov2b c2b m1n ma vss sg13_lv_nmos w=0.15u l=1u ng=1 $ opens during the overlap
xmira ma mg vss vss sg13_lv_nmos w=0.5u l=8u ng=1 $ small gate keeps the mirror fast, so no signal leaks past the demodulator
xmirb mb mg vss vss sg13_lv_nmos w=0.5u l=8u ng=1 $ matches xmira
xshift vdd ya mg vss sg13_lv_nmos w=0.3u l=16u ng=1 $ lifts ya to the middle of the int range; a gate on na would take the switches' charge
xshsink mg vbn vss vss sg13_lv_nmos w=1u l=80u ng=1 $ about 40 nA, keeps mg fast enough that the input loop needs no capacitor on ya

* integrator
xcint int vcr cap_cmim w=30u l=30u $ 1.35 pF, sets the loop time constant; on vcr, so int follows vcr while it settles; mim, as a gate capacitor would leak into int

* filter, a follower on each side
xfolg gflt int vdd vss sg13_lv_nmos w=0.15u l=24u ng=1 $ dense, drops gflt about 0.3 V so that the pair keeps tail room; no gate current, unlike a mos resistor
xfolr gref vcr vdd vss sg13_lv_nmos w=0.15u l=24u ng=1 $ matches xfolg, so zero correction sits at int = vcr
xfsinkg gflt vbn vss vss sg13_lv_nmos w=0.3u l=80u ng=1 $ about 13 nA, sets the filter pole with xcfilt
xfsinkr gref vbn vss vss sg13_lv_nmos w=0.3u l=80u ng=1 $ matches xfsinkg
xcfilt gflt gref cap_cmim w=11.5u l=11.5u $ filter pole against the 800 kHz and 1.2 MHz products of a 200 kHz signal

* hold, released a few us after run rises
xtreset delay run vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ sets the timer while run is low
xtimer delay mg ntfoot vss sg13_lv_nmos w=0.15u l=4u ng=1 $ weak; on the mirror gate, so the timer runs only once the sense has its bias
xtfoot ntfoot run vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ no timer current while run is low
xtcap vss delay vss vss sg13_lv_nmos w=3u l=3u ng=1 $ timer capacitor
xsetp settled delay vdd vdd sg13_lv_pmos w=0.3u l=1u ng=1 $ slow input edge, long gates for little crossing current
xsetn settled delay vss vss sg13_lv_nmos w=0.3u l=1u ng=1 $ matches xsetp
xholdp hold settled vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ sharpens the edge
xholdn hold settled vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ sharpens the edge
xholdi int hold vcr vss sg13_lv_nmos w=0.15u l=0.5u ng=1 $ zero correction until the timer runs out
xholdip int settled vcr vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 $ pairs with xholdi, which barely conducts at vcr near 0.7 V at slow_cold

* correction pair
xtail ntail vbpr vdd vdd sg13_lv_pmos w=5.3u l=8u ng=1 $ 17 times xbdiode, 2 uA
xtailcut ts runb ntail vdd sg13_lv_pmos w=2u l=1u ng=1 $ cuts the pair while run is low; on the drain side, so vbpr takes no kick
xpairg corr_n gflt ts ts sg13_lv_pmos w=8u l=1u ng=1 $ weak inversion, the most current step per int step
xpairr corr_p gref ts ts sg13_lv_pmos w=8u l=1u ng=1 $ matches xpairg
.ends rrl
