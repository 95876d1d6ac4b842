.subckt pulsegen vdd vss ref inj_en vsn vsp band1 band2 band3 band4 band5 band6 band7 pulse sclk_e sclk_l
* input inverter
Ninputp refb ref vdd vdd pmos_lvt l=21n nfin=8 $ sharp edge into the replica gates, about 1 fF on ref
Ninputn refb ref vss vss nmos_lvt l=21n nfin=6 $ sharp edge into the replica gates, about 1 fF on ref

* replica chain
Xreplica1 vdd vss vsn vsp refb tap1 band1 band2 band3 band4 band5 band6 band7 ring_stage
Xreplica2 vdd vss vsn vsp tap1 tap2 band1 band2 band3 band4 band5 band6 band7 ring_stage
Xreplica3 vdd vss vsn vsp tap2 tap3 band1 band2 band3 band4 band5 band6 band7 ring_stage
Xreplica4 vdd vss vsn vsp tap3 tap4 band1 band2 band3 band4 band5 band6 band7 ring_stage
Xreplica5 vdd vss vsn vsp tap4 tap5 band1 band2 band3 band4 band5 band6 band7 ring_stage
Xreplica6 vdd vss vsn vsp tap5 tap6 band1 band2 band3 band4 band5 band6 band7 ring_stage
Xreplica7 vdd vss vsn vsp tap6 tap7 band1 band2 band3 band4 band5 band6 band7 ring_stage
Xreplica8 vdd vss vsn vsp tap7 tap8 band1 band2 band3 band4 band5 band6 band7 ring_stage

* replica loads
* trim taps 3 to 7 so that the six stages from tap 2 to tap 8 last 0.58 ring periods
* tap 2 carries more, which opens the sampling window to 26 ps, tap 8 stands in for a next stage
Cload2 tap2 vss {5.0f*cscale}
Cload3 tap3 vss {0.5f*cscale}
Cload4 tap4 vss {0.5f*cscale}
Cload5 tap5 vss {0.5f*cscale}
Cload6 tap6 vss {0.5f*cscale}
Cload7 tap7 vss {0.5f*cscale}
Cload8 tap8 vss {5.0f*cscale}

* early clock, tap 1 rebuffered
Nearlybp earlyb tap1 vdd vdd pmos_lvt l=21n nfin=2 $ light load on tap 1, balanced trip point
Nearlybn earlyb tap1 vss vss nmos_lvt l=21n nfin=2 $ light load on tap 1, balanced trip point
Nearlyp early earlyb vdd vdd pmos_lvt l=21n nfin=4 $ about 10 ps edge into the first clock copy
Nearlyn early earlyb vss vss nmos_lvt l=21n nfin=3 $ about 10 ps edge into the first clock copy

* late clock, tap 2 inverted
Nlatep late tap2 vdd vdd pmos_lvt l=21n nfin=2 $ low trip point delays the edge onto the window
Nlaten late tap2 vss vss nmos_lvt l=21n nfin=5 $ low trip point delays the edge onto the window

* both clocks through two copies of the tap buffer
* the detector samples n4 behind its tap buffer, whose slow input edge from the ring node
* makes it about twice as slow as one copy driven by a sharp clock edge
Xearlytap1 vdd vss early early2 outbuf
Xearlytap2 vdd vss early2 sclk_e outbuf
Xlatetap1 vdd vss late late2 outbuf
Xlatetap2 vdd vss late2 sclk_l outbuf

* pulse from tap 2 to tap 8, gated by inj_en
Nstopp1 stop tap8 vdd vdd pmos_lvt l=21n nfin=8 $ fires early on the slow tap edge, ends the pulse
Nstopp2 stop inj_en vdd vdd pmos_lvt l=21n nfin=2 $ static, holds the pulse off
Nstopn1 stop tap8 low vss nmos_lvt l=21n nfin=2 $ restores stop between pulses
Nstopn2 low inj_en vss vss nmos_lvt l=21n nfin=2 $ restores stop between pulses
Npulsep1 high stop vdd vdd pmos_lvt l=21n nfin=8 $ series pair drives the injector gate
Npulsep2 pulse tap2 high vdd pmos_lvt l=21n nfin=8 $ series pair drives the injector gate, precharged above
Npulsen1 pulse tap2 vss vss nmos_lvt l=21n nfin=2 $ holds the pulse low between pulses
Npulsen2 pulse stop vss vss nmos_lvt l=21n nfin=6 $ fast fall ends the pulse

* wire loads
Cwrefb refb vss {0.15f*wire}
Cwtap1 tap1 vss {0.15f*wire}
Cwtap2 tap2 vss {0.15f*wire}
Cwtap3 tap3 vss {0.15f*wire}
Cwtap4 tap4 vss {0.15f*wire}
Cwtap5 tap5 vss {0.15f*wire}
Cwtap6 tap6 vss {0.15f*wire}
Cwtap7 tap7 vss {0.15f*wire}
Cwtap8 tap8 vss {0.15f*wire}
Cwearlyb earlyb vss {0.15f*wire}
Cwearly early vss {0.15f*wire}
Cwearly2 early2 vss {0.15f*wire}
Cwlate late vss {0.15f*wire}
Cwlate2 late2 vss {0.15f*wire}
Cwstop stop vss {0.15f*wire}
Cwlow low vss {0.15f*wire}
Cwhigh high vss {0.15f*wire}
.ends
