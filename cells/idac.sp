.subckt idac vdd vss vbn d0 d1 d2 d3 d4 d5 vsn vsp
* summing node
* sum the base and the dac at a quarter of the output in a long weak-inversion diode, then
* copy it into each ring diode with long devices. A plain copy of one ring diode into the
* other sits in triode at ss, with 0.22 V across it, and loses a third of every step
Nbase sum vbn vss vss nmos_lvt l=336n nfin=49 $ 49/32 of the bias current, base plus all 63 lsb
Nsum sum sum vdd vdd pmos_lvt l=168n nfin=40 $ weak inversion, so its copies stay out of triode

* dac reference
* run the dac units at 120 nA, 1/210 of the base by fin ratios, rather than scale them off
* the base mirror. The ring's frequency moves by only about a third of its starving current,
* so the lsb is 0.5 % of the current for about 0.15 % of the frequency at tt
Nunitbias unit vbn vss vss nmos_lvt l=336n nfin=7 $ 7/32 of the bias current
Nunitdiode unit unit vdd vdd pmos_lvt l=672n nfin=30 $ 30 units, so the lsb is 1/30 of the unit bias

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
Ndump0 tail0 d0 vss vss nmos_lvt l=168n nfin=1 $ long, leaks 0.5 nA at ff and 125 C, 1 % of a unit
Ndump1 tail1 d1 vss vss nmos_lvt l=168n nfin=1 $ as dump 0
Ndump2 tail2 d2 vss vss nmos_lvt l=168n nfin=1 $ as dump 0
Ndump3 tail3 d3 vss vss nmos_lvt l=168n nfin=1 $ as dump 0
Ndump4 tail4 d4 vss vss nmos_lvt l=168n nfin=1 $ as dump 0
Ndump5 tail5 d5 vss vss nmos_lvt l=168n nfin=1 $ as dump 0

* nmos ring diode
Nvsnfeed vsn sum vdd vdd pmos_lvt l=168n nfin=160 $ four times the summing diode
Nvsndiode vsn vsn vss vss nmos_lvt l=42n nfin=8 $ a tenth of the ring's starving device
Cvsn vsn vss {0.5p*cscale} $ filter, 1 ns with the diode and the load, full-scale step settled in 7 ns

* pmos ring diode
Nmidfeed mid sum vdd vdd pmos_lvt l=168n nfin=40 $ same as the summing diode
Nmiddiode mid mid vss vss nmos_lvt l=168n nfin=40 $ weak inversion, as the summing diode
Nvspfeed vsp mid vss vss nmos_lvt l=168n nfin=160 $ four times the middle diode
Nvspdiode vsp vsp vdd vdd pmos_lvt l=42n nfin=12 $ a tenth of the ring's starving device
Cvsp vsp vdd {0.5p*cscale} $ filter, returned to vdd as the diode is

* wire loads
Cwsum sum vss {0.15f*wire}
Cwunit unit vss {0.15f*wire}
Cwmid mid vss {0.15f*wire}
Cwtail0 tail0 vss {0.15f*wire}
Cwtail1 tail1 vss {0.15f*wire}
Cwtail2 tail2 vss {0.15f*wire}
Cwtail3 tail3 vss {0.15f*wire}
Cwtail4 tail4 vss {0.15f*wire}
Cwtail5 tail5 vss {0.15f*wire}
.ends
