.subckt bias vdd vss vbn
* beta multiplier
* keep the core in weak inversion, where its current goes as the thermal voltage over R.
* Every branch runs at sixteen times the first cut's current at the same density, which
* divides the share of the ring's jitter that comes from this cell's noise by four
Ncore core core vss vss nmos_lvt l=336n nfin=512 $ core diode, long and wide for matching
Ndegenerate vbp core source vss nmos_lvt l=336n nfin=4096 $ eight times the diode, 0.09 V across the resistor
Rdegenerate source vss {343.75*rscale} $ 5.5 kohm over sixteen
Nfeed core vbp vdd vdd pmos_lvt l=336n nfin=1024 $ weak inversion leaves 0.21 V on the degenerated device at ss
Nload vbp vbp vdd vdd pmos_lvt l=336n nfin=1024 $ matches the feed device, 0.2 mV offset sigma

* start-up
* kick pulls vbp down and core up until core turns the sense device on. Without it a
* released zero state takes 2.5 us to leave on leakage at ss and -40 C
Nstartload kick core vdd vdd pmos_lvt l=672n nfin=1 $ weak, 0.2 uA once started, as core keeps its voltage
Nstartsense kick core vss vss nmos_lvt l=42n nfin=2 $ holds kick at vss once core is up
Nstartkick vbp kick core vss nmos_lvt l=42n nfin=16 $ off by 0.3 V once started, in step with the core

* falling current
* The loop holds the sense device's gate-source voltage across the resistor. The sense device
* runs in weak inversion on a quarter of the core current, where its gate-source voltage
* falls by about 0.3 mV/K, so this current falls by about a quarter from -40 to 125 C
Nsensebias sense vbp vdd vdd pmos_lvt l=336n nfin=256 $ a quarter of the core current
Nsense sense follow vss vss nmos_lvt l=84n nfin=256 $ weak inversion, 0.9 mV offset sigma
Nfollow falling sense follow vss nmos_lvt l=42n nfin=1024 $ wide, keeps sense under vdd - 0.15 V at ss
Rfollow follow vss {1.375k*rscale} $ 22 kohm over sixteen
Nfalling falling falling vdd vdd pmos_lvt l=168n nfin=1024 $ wide, leaves the follower its headroom

* output
* sum a third of the core current and the falling current in the output diode, so the sum
* rises a little with temperature, as the ring at fixed current slows about 6 % when hot
Nrising vbn vbp vdd vdd pmos_lvt l=336n nfin=336 $ a third of the core current
Ncopy vbn falling vdd vdd pmos_lvt l=168n nfin=1024 $ the falling current, one to one
Ndiode vbn vbn vss vss nmos_lvt l=336n nfin=512 $ output diode, mirrored by the idac

* filter
* Filter the cell's noise before the idac, where it costs the dac steps nothing. The
* corner is 6.4 MHz at ss with the diode's 3.4 mS. A lower corner lengthens the start-up,
* which slews vbn up at the output current, beyond the sequencer's bias state
Cvbn vbn vss {80p*cscale} $ 6.4 MHz at ss, twice the capacitor for twice the diode's gm

* wire loads
Cwvbp vbp vss {0.15f*wire}
Cwcore core vss {0.15f*wire}
Cwsource source vss {0.15f*wire}
Cwkick kick vss {0.15f*wire}
Cwsense sense vss {0.15f*wire}
Cwfollow follow vss {0.15f*wire}
Cwfalling falling vss {0.15f*wire}
.ends
