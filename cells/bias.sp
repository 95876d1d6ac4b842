.subckt bias vdd vss vbn
* beta multiplier
* keep the core in weak inversion, where its current goes as the thermal voltage over R,
* so it rises hot and at ss although rscale rises there too
Ndiode vbn vbn vss vss nmos_lvt l=336n nfin=32 $ output mirror diode, long and wide for matching
Ndegenerate vbp vbn source vss nmos_lvt l=336n nfin=256 $ eight times the diode, 0.09 V across the resistor
Rdegenerate source vss {5.5k*rscale}
Nfeed vbn vbp vdd vdd pmos_lvt l=336n nfin=64 $ weak inversion leaves 0.21 V on the degenerated device at ss
Nload vbp vbp vdd vdd pmos_lvt l=336n nfin=64 $ matches the feed device, 0.9 mV offset sigma

* start-up
* kick pulls vbp down and vbn up until vbn turns the sense device on. Without it a
* released zero state takes 2.5 us to leave on leakage at ss and -40 C
Nstartload kick vbn vdd vdd pmos_lvt l=672n nfin=1 $ weak, 0.2 uA once started
Nstartsense kick vbn vss vss nmos_lvt l=42n nfin=2 $ holds kick at vss once vbn is up
Nstartkick vbp kick vbn vss nmos_lvt l=42n nfin=1 $ off by 0.3 V once started

* wire loads
Cwvbp vbp vss {0.15f*wire}
Cwsource source vss {0.15f*wire}
Cwkick kick vss {0.15f*wire}
.ends
