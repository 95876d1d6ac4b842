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
* tap 2 starts the gate pulse and tap 8 ends it, tap 4 and tap 5 clock the detector
* tap 5 carries more, which opens the sampling window to 30 ps, tap 8 stands in for a next stage
Cload2 tap2 vss {5.0f*cscale}
Cload3 tap3 vss {0.5f*cscale}
Cload4 tap4 vss {0.5f*cscale}
Cload5 tap5 vss {5.0f*cscale}
Cload6 tap6 vss {0.5f*cscale}
Cload7 tap7 vss {0.5f*cscale}
Cload8 tap8 vss {5.0f*cscale}

* early clock, tap 4 inverted
Nearlyp early tap4 vdd vdd pmos_lvt l=21n nfin=2 $ low trip point delays the edge onto the window
Nearlyn early tap4 vss vss nmos_lvt l=21n nfin=5 $ low trip point delays the edge onto the window
Cearly early vss {2.0f*cscale} $ with Clate, centres the window on the tap at tt, 30 ps wide

* late clock, tap 5 rebuffered
Nlatebp lateb tap5 vdd vdd pmos_lvt l=21n nfin=4 $ high trip point delays the edge onto the window
Nlatebn lateb tap5 vss vss nmos_lvt l=21n nfin=2 $ high trip point delays the edge onto the window
Nlatep late lateb vdd vdd pmos_lvt l=21n nfin=4 $ drives Clate and the first clock copy
Nlaten late lateb vss vss nmos_lvt l=21n nfin=3 $ drives Clate and the first clock copy
Clate late vss {3.3f*cscale} $ with Cearly, centres the window on the tap at tt

* both clocks through two copies of the tap buffer
* the detector samples n4 behind its tap buffer, whose slow input edge from the ring node
* makes it about twice as slow as one copy driven by a sharp clock edge
Xearlytap1 vdd vss early early2 outbuf
Xearlytap2 vdd vss early2 sclk_e outbuf
Xlatetap1 vdd vss late late2 outbuf
Xlatetap2 vdd vss late2 sclk_l outbuf

* gate pulse from tap 2 to tap 8, gated by inj_en
Nstopp1 stop tap8 vdd vdd pmos_lvt l=21n nfin=8 $ fires early on the slow tap edge, ends the pulse
Nstopp2 stop inj_en vdd vdd pmos_lvt l=21n nfin=2 $ static, holds the pulse off
Nstopn1 stop tap8 low vss nmos_lvt l=21n nfin=2 $ restores stop between pulses
Nstopn2 low inj_en vss vss nmos_lvt l=21n nfin=2 $ restores stop between pulses
Nfastp1 high stop vdd vdd pmos_lvt l=21n nfin=4 $ series pair, only the driver's input on fast
Nfastp2 fast tap2 high vdd pmos_lvt l=21n nfin=4 $ series pair, precharged above
Nfastn1 fast tap2 vss vss nmos_lvt l=21n nfin=2 $ holds fast low between pulses
Nfastn2 fast stop vss vss nmos_lvt l=21n nfin=3 $ sharp fall ends the pulse
Nfastbp fastb fast vdd vdd pmos_lvt l=21n nfin=4 $ sharp edges into the ramp driver
Nfastbn fastb fast vss vss nmos_lvt l=21n nfin=3 $ sharp edges into the ramp driver

* ramp driver
* Starve the injector's gate from vsp on the way up and vsn on the way down, so that the
* injector's current ramps in and out over about 100 ps and the ramps follow the ring's
* current over corners. The gate stalls and turns near where the switch hands the
* current to the starving device, so the current is near triangular
Nrampp1 pulse fastb rampp vdd pmos_lvt l=21n nfin=5 $ switch of the rising ramp
Nrampp2 rampp vsp vdd vdd pmos_lvt l=84n nfin=5 $ ring's starving length, sets the rising ramp
Nrampn1 pulse fastb rampn vss nmos_lvt l=21n nfin=3 $ switch of the falling ramp
Nrampn2 rampn vsn vss vss nmos_lvt l=94n nfin=3 $ a tenth weaker than the ring's length, centres the rest between the ramps
Cramp pulse vss {0.4f*cscale} $ slows both ramps and straightens the early side, beta 0.40 to 0.33 at tt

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
Cwearly early vss {0.15f*wire}
Cwearly2 early2 vss {0.15f*wire}
Cwlateb lateb vss {0.15f*wire}
Cwlate late vss {0.15f*wire}
Cwlate2 late2 vss {0.15f*wire}
Cwstop stop vss {0.15f*wire}
Cwlow low vss {0.15f*wire}
Cwhigh high vss {0.15f*wire}
Cwfast fast vss {0.15f*wire}
Cwfastb fastb vss {0.15f*wire}
Cwrampp rampp vss {0.15f*wire}
Cwrampn rampn vss {0.15f*wire}
.ends
