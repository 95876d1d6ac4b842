.subckt ilcm vdd vring vss ref_pad inj_en rst_n r0 r1
+ band1 band2 band3 band4 band5 band6 band7 d0 d1 d2 d3 d4 d5 range0 range1
+ ref div early late ph0 ph1 ph2 ph3 ph4
* reference receiver
Xrefbuf vdd vss ref_pad ref refbuf

* bias and current dac on the ring supply
Xbias vring vss vbn bias
Xidac vring vss vbn range0 range1 d0 d1 d2 d3 d4 d5 vsn vsp idac

* ring, injection and its replica timing
Xring vring vss vsn vsp band1 band2 band3 band4 band5 band6 band7 n0 n1 n2 n3 n4 ring
Xpulsegen vring vss ref inj_en vsn vsp band1 band2 band3 band4 band5 band6 band7 pulse sclk_e sclk_l pulsegen
Xinjector vss vsn pulse n0 injector

* phases from rising edges, ph1 is n2 and so on
Xout0 vdd vss n0 ph0 phasebuf
Xout1 vdd vss n2 ph1 phasebuf
Xout2 vdd vss n4 ph2 phasebuf
Xout3 vdd vss n1 ph3 phasebuf
Xout4 vdd vss n3 ph4 phasebuf

* taps for the divider and the sampling phase detector
Xtap2 vdd vss n2 tap2 outbuf
Xtap4 vdd vss n4 tap4 outbuf
Xdivider vdd vss tap2 rst_n r0 r1 div divider
Xspd vdd vss tap4 sclk_e sclk_l early late spd

* routes between blocks
Cwref ref_pad vss {10f*wire}
Cwrefout ref vss {1f*wire}
Cwvbn vbn vss {1f*wire}
Cwvsn vsn vss {1f*wire}
Cwvsp vsp vss {1f*wire}
Cwn0 n0 vss {1f*wire}
Cwn1 n1 vss {1f*wire}
Cwn2 n2 vss {1f*wire}
Cwn3 n3 vss {1f*wire}
Cwn4 n4 vss {1f*wire}
Cwpulse pulse vss {1f*wire}
Cwsclke sclk_e vss {1f*wire}
Cwsclkl sclk_l vss {1f*wire}
Cwtap2 tap2 vss {1f*wire}
Cwtap4 tap4 vss {1f*wire}
Cwdiv div vss {1f*wire}
Cwearly early vss {1f*wire}
Cwlate late vss {1f*wire}
Cwinj inj_en vss {1f*wire}
Cwrst rst_n vss {1f*wire}
Cwr0 r0 vss {1f*wire}
Cwr1 r1 vss {1f*wire}
Cwband1 band1 vss {1f*wire}
Cwband2 band2 vss {1f*wire}
Cwband3 band3 vss {1f*wire}
Cwband4 band4 vss {1f*wire}
Cwband5 band5 vss {1f*wire}
Cwband6 band6 vss {1f*wire}
Cwband7 band7 vss {1f*wire}
Cwd0 d0 vss {1f*wire}
Cwd1 d1 vss {1f*wire}
Cwd2 d2 vss {1f*wire}
Cwd3 d3 vss {1f*wire}
Cwd4 d4 vss {1f*wire}
Cwd5 d5 vss {1f*wire}
Cwrange0 range0 vss {1f*wire}
Cwrange1 range1 vss {1f*wire}
.ends
