.subckt clkmon vdd vss clk vbn en alive

* en inverter
xenp enb en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ drives one gate
xenn enb en vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ drives one gate

* clk complement, held low while disabled
xclkp1 clkb_up clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ drives one switch gate
xclkp2 clkb enb clkb_up vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ series with xclkp1
xclkn1 clkb clk vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ drives one switch gate
xclkn2 clkb enb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ holds clkb low while disabled

* watch_high is reset while clk is low and bled while clk is high, watch_low the other way
* each node droops only about 15 mV in a half period at 14.4 MHz, far above the inverter threshold
xresh watch_high clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ about 10 kohm, resets 0.22 pF in a few ns
xresl watch_low clkb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ matches xresh
xbleedh watch_high vbn vss vss sg13_lv_nmos w=0.4u l=16u ng=1 $ 1/80 of an n half unit, about 50 nA; wide and long, so it tracks the half unit over corners
xbleedl watch_low vbn vss vss sg13_lv_nmos w=0.4u l=16u ng=1 $ matches xbleedh
xcaph watch_high vss cap_cmim w=12u l=12u $ 0.22 pF, reaches the threshold about 2 us after clk stops
xcapl watch_low vss cap_cmim w=12u l=12u $ matches xcaph

* threshold inverters
xsensehp stop_high watch_high vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ threshold near vdd/2
xsensehn stop_high watch_high vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ threshold near vdd/2
xsenselp stop_low watch_low vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ matches xsensehp
xsenseln stop_low watch_low vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ matches xsensehn

* alive while enabled and neither node below threshold
xalivep1 alive_up1 stop_high vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ three in series, so wider
xalivep2 alive_up2 stop_low alive_up1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ three in series, so wider
xalivep3 alive_raw enb alive_up2 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ three in series, so wider
xaliven1 alive_raw stop_high vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ pulls down alone
xaliven2 alive_raw stop_low vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ pulls down alone
xaliven3 alive_raw enb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ pulls down alone

* output buffer, sharpens the edge that follows the slow node
xdeadp dead alive_raw vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ drives one gate
xdeadn dead alive_raw vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ drives one gate
xoutp alive dead vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ drives the reset gates of chopclk
xoutn alive dead vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ drives the reset gates of chopclk
.ends clkmon
