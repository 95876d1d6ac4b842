.subckt idac vdd vss vbn range0 range1 d0 d1 d2 d3 d4 d5 vsn vsp
* summing node
* sum the base and the dac in a weak-inversion diode, then copy the sum into both ring
* diodes through the range trim, which therefore scales the base and the units together
Nbase sum vbn vss vss nmos_lvt l=336n nfin=25 $ 25/32 of the bias current, base plus all 63 lsb
Nsum sum sum vdd vdd pmos_lvt l=84n nfin=11 $ copied into the ring diodes at 3.6 to 6 times

* dac reference
* Take the unit current from a degenerated copy of vbn, whose current goes as the thermal
* voltage over the resistor. The lsb then rises by 15 to 20 % from -40 to 125 C against
* the sum, which makes up for the ring following its current less closely when hot.
* The unit diode loses three and six fins with the range bits, so the lsb also rises by
* about 6 % a range step, as the ring follows its current less closely at high current
Nunitbias unit vbn unitsource vss nmos_lvt l=336n nfin=8 $ weak inversion, 1 uA at tt
Runit unitsource vss {48k*rscale}
Nunitdiode unit unit vdd vdd pmos_lvt l=672n nfin=45 $ 45 to 54 units, so the lsb is about 0.2 % of the sum
Nunitpart0 unitpart0 unit vdd vdd pmos_lvt l=672n nfin=3 $ in while range0 is low
Nunitpart1 unitpart1 unit vdd vdd pmos_lvt l=672n nfin=6 $ in while range1 is low
Nunitswitch0 unit range0 unitpart0 vdd pmos_lvt l=21n nfin=1 $ carries 60 nA
Nunitswitch1 unit range1 unitpart1 vdd pmos_lvt l=21n nfin=1 $ carries 120 nA

* binary dac, subtracting
* a bit steers its units into sum while its input is low and dumps them to vss while it
* is high, so the sum rises with the code. The units stay saturated either way, which
* keeps their shared gate still when the code steps
Nbit0 tail0 unit vdd vdd pmos_lvt l=672n nfin=1 $ one unit, long for matching
Nbit1 tail1 unit vdd vdd pmos_lvt l=672n nfin=2 $ two units
Nbit2 tail2 unit vdd vdd pmos_lvt l=672n nfin=4 $ four units
Nbit3 tail3 unit vdd vdd pmos_lvt l=672n nfin=8 $ eight units
Nbit4 tail4 unit vdd vdd pmos_lvt l=672n nfin=16 $ sixteen units
Nbit5 tail5 unit vdd vdd pmos_lvt l=672n nfin=32 $ 32 units
Nsteer0 sum d0 tail0 vdd pmos_lvt l=42n nfin=1 $ fins follow the bit, so every tail sits at one voltage
Nsteer1 sum d1 tail1 vdd pmos_lvt l=42n nfin=2 $ as steer 0
Nsteer2 sum d2 tail2 vdd pmos_lvt l=42n nfin=4 $ as steer 0
Nsteer3 sum d3 tail3 vdd pmos_lvt l=42n nfin=8 $ as steer 0
Nsteer4 sum d4 tail4 vdd pmos_lvt l=42n nfin=16 $ as steer 0
Nsteer5 sum d5 tail5 vdd pmos_lvt l=42n nfin=32 $ as steer 0
Ndump0 tail0 d0 vss vss nmos_lvt l=168n nfin=1 $ long, leaks 0.5 nA at ff and 125 C
Ndump1 tail1 d1 vss vss nmos_lvt l=168n nfin=1 $ as dump 0
Ndump2 tail2 d2 vss vss nmos_lvt l=168n nfin=1 $ as dump 0
Ndump3 tail3 d3 vss vss nmos_lvt l=168n nfin=1 $ as dump 0
Ndump4 tail4 d4 vss vss nmos_lvt l=168n nfin=1 $ as dump 0
Ndump5 tail5 d5 vss vss nmos_lvt l=168n nfin=1 $ as dump 0

* range trim
* each copy of the sum has a fixed part and two switched segments of 8/40 and 18/40, so the
* four settings are 1, 1.2, 1.45 and 1.65 times the fixed part, about 1.15 apart in frequency
Ninvert0p range0b range0 vdd vdd pmos_lvt l=21n nfin=1 $ static input
Ninvert0n range0b range0 vss vss nmos_lvt l=21n nfin=1 $ static input
Ninvert1p range1b range1 vdd vdd pmos_lvt l=21n nfin=1 $ static input
Ninvert1n range1b range1 vss vss nmos_lvt l=21n nfin=1 $ static input

* nmos ring diode
Nvsnfeed vsn sum vdd vdd pmos_lvt l=84n nfin=40 $ 40/11 of the summing diode
Nvsnfeed0 vsnpart0 sum vdd vdd pmos_lvt l=84n nfin=8 $ range0 segment
Nvsnfeed1 vsnpart1 sum vdd vdd pmos_lvt l=84n nfin=18 $ range1 segment
Nvsnswitch0 vsn range0b vsnpart0 vdd pmos_lvt l=21n nfin=8 $ about 10 mV across it
Nvsnswitch1 vsn range1b vsnpart1 vdd pmos_lvt l=21n nfin=16 $ as switch 0
Nvsndiode vsn vsn vss vss nmos_lvt l=84n nfin=20 $ a twelfth of the ring's starving device
Cvsn vsn vss {0.5p*cscale} $ filter, returned to vss as the diode is

* pmos ring diode
* The middle diode's copy into the vsp diode is 44/28, so the ring's pmos starving current
* is 0.78 of the nmos one, the flicker-optimal ratio of the two peak currents
Nmidfeed mid sum vdd vdd pmos_lvt l=84n nfin=20 $ half the vsn feed
Nmidfeed0 midpart0 sum vdd vdd pmos_lvt l=84n nfin=4 $ range0 segment
Nmidfeed1 midpart1 sum vdd vdd pmos_lvt l=84n nfin=9 $ range1 segment
Nmidswitch0 mid range0b midpart0 vdd pmos_lvt l=21n nfin=8 $ as the vsn switches
Nmidswitch1 mid range1b midpart1 vdd pmos_lvt l=21n nfin=16 $ as the vsn switches
Nmiddiode mid mid vss vss nmos_lvt l=168n nfin=28 $ weak inversion, so its copy stays out of triode
Nvspfeed vsp mid vss vss nmos_lvt l=168n nfin=44 $ 1.57 times the middle diode
Nvspdiode vsp vsp vdd vdd pmos_lvt l=84n nfin=20 $ a twelfth of the ring's starving device
Cvsp vsp vdd {0.5p*cscale} $ filter, returned to vdd as the diode is

* wire loads
Cwsum sum vss {0.15f*wire}
Cwunit unit vss {0.15f*wire}
Cwunitsource unitsource vss {0.15f*wire}
Cwunitpart0 unitpart0 vss {0.15f*wire}
Cwunitpart1 unitpart1 vss {0.15f*wire}
Cwmid mid vss {0.15f*wire}
Cwrange0b range0b vss {0.15f*wire}
Cwrange1b range1b vss {0.15f*wire}
Cwvsnpart0 vsnpart0 vss {0.15f*wire}
Cwvsnpart1 vsnpart1 vss {0.15f*wire}
Cwmidpart0 midpart0 vss {0.15f*wire}
Cwmidpart1 midpart1 vss {0.15f*wire}
Cwtail0 tail0 vss {0.15f*wire}
Cwtail1 tail1 vss {0.15f*wire}
Cwtail2 tail2 vss {0.15f*wire}
Cwtail3 tail3 vss {0.15f*wire}
Cwtail4 tail4 vss {0.15f*wire}
Cwtail5 tail5 vss {0.15f*wire}
.ends
