.subckt idac vdd vss vbn range0 range1 d0 d1 d2 d3 d4 d5 vsn vsp
* summing node
* sum the base and the dac in a weak-inversion diode, then copy the sum into both ring
* diodes through the range trim, which therefore scales the base and the units together.
* Base, sum and units run at twelve times the first cut's current, and the copies and
* ring diodes at six times, for noise. The ratios, and with them the lsb, are unchanged
Nbase sum vbn vss vss nmos_lvt l=336n nfin=300 $ 300/512 of the vbn diode, base plus all 63 lsb
Nsum sum sum vdd vdd pmos_lvt l=84n nfin=132 $ copied into the ring diodes at 1.8 to 4.1 times

* dac reference
* Take the unit current from a degenerated copy of vbn, whose current goes as the thermal
* voltage over the resistor. The lsb then rises by 15 to 20 % from -40 to 125 C against
* the sum, which makes up for the ring following its current less closely when hot.
* The unit diode loses three units with range0 and eight with range1, so the lsb also rises
* from setting to setting (53, 50, 45 and 42 units), as the ring follows its current less
* closely at high current
Nunitbias unit vbn unitsource vss nmos_lvt l=336n nfin=96 $ weak inversion, 12 uA at tt
Runit unitsource vss {4k*rscale} $ 48 kohm over twelve
Nunitdiode unit unit vdd vdd pmos_lvt l=672n nfin=504 $ 42 to 53 units of 12 fins, so the lsb is about 0.2 % of the sum
Nunitpart0 unitpart0 unit vdd vdd pmos_lvt l=672n nfin=36 $ in while range0 is low
Nunitpart1 unitpart1 unit vdd vdd pmos_lvt l=672n nfin=96 $ in while range1 is low
Nunitswitch0 unit range0 unitpart0 vdd pmos_lvt l=21n nfin=12 $ carries 0.7 uA
Nunitswitch1 unit range1 unitpart1 vdd pmos_lvt l=21n nfin=12 $ carries 1.9 uA

* binary dac, subtracting
* a bit steers its units into sum while its input is low and dumps them into a diode
* while it is high, so the sum rises with the code. The units stay saturated either way,
* which keeps their shared gate still when the code steps
Nbit0 tail0 unit vdd vdd pmos_lvt l=672n nfin=12 $ one unit, long for matching
Nbit1 tail1 unit vdd vdd pmos_lvt l=672n nfin=24 $ two units
Nbit2 tail2 unit vdd vdd pmos_lvt l=672n nfin=48 $ four units
Nbit3 tail3 unit vdd vdd pmos_lvt l=672n nfin=96 $ eight units
Nbit4 tail4 unit vdd vdd pmos_lvt l=672n nfin=192 $ sixteen units
Nbit5 tail5 unit vdd vdd pmos_lvt l=672n nfin=384 $ 32 units
Nsteer0 sum d0 tail0 vdd pmos_lvt l=42n nfin=12 $ fins follow the bit, so every tail sits at one voltage
Nsteer1 sum d1 tail1 vdd pmos_lvt l=42n nfin=24 $ as steer 0
Nsteer2 sum d2 tail2 vdd pmos_lvt l=42n nfin=48 $ as steer 0
Nsteer3 sum d3 tail3 vdd pmos_lvt l=42n nfin=96 $ as steer 0
Nsteer4 sum d4 tail4 vdd pmos_lvt l=42n nfin=192 $ as steer 0
Nsteer5 sum d5 tail5 vdd pmos_lvt l=42n nfin=384 $ as steer 0
Ndump0 tail0 d0 dump vss nmos_lvt l=42n nfin=12 $ fins follow the bit, as the steering fins
Ndump1 tail1 d1 dump vss nmos_lvt l=42n nfin=24 $ as dump 0
Ndump2 tail2 d2 dump vss nmos_lvt l=42n nfin=48 $ as dump 0
Ndump3 tail3 d3 dump vss nmos_lvt l=42n nfin=96 $ as dump 0
Ndump4 tail4 d4 dump vss nmos_lvt l=42n nfin=192 $ as dump 0
Ndump5 tail5 d5 dump vss nmos_lvt l=42n nfin=384 $ as dump 0

* dump diode
* Hold the dumped tails within 30 to 70 mV of the steered ones. Dumped to vss, a tail
* falls by 0.3 V, and a bit steered back recharges it from its own current for over
* 10 ns before it reaches sum, which the lsb step down across the major carry shows
Ndumpfeed dump sum vdd vdd pmos_lvt l=84n nfin=12 $ keeps the diode on at code 0, a tenth of the sum
Ndumpdiode dump dump vss vss nmos_lvt l=84n nfin=20 $ 30 to 70 mV under sum at codes 31 and 32. Fewer fins stop some operating points

* range trim
* Each copy of the sum has a fixed part, a segment for each range bit and a third for both,
* so the four settings are 1, 1.28, 1.65 and 2.23 times the fixed part. Setting 2 holds 4.0 GHz
* in band 4 or 5 at tt, ss and ff. Beta rises in the lower bands (band 3 at ff put the
* bandwidth at 25.5 MHz), so the logic keeps 4.0 GHz in setting 2. Setting 3 reaches
* 4.5 GHz at ff with the resistors 10 % high, and a larger one lost the band overlap at ss
* with them 10 % low, where the feeds run out of headroom. Setting 0 stays under 3.5 GHz at
* ss with the resistors 10 % low
Ninvert0p range0b range0 vdd vdd pmos_lvt l=21n nfin=1 $ static input
Ninvert0n range0b range0 vss vss nmos_lvt l=21n nfin=1 $ static input
Ninvert1p range1b range1 vdd vdd pmos_lvt l=21n nfin=1 $ static input
Ninvert1n range1b range1 vss vss nmos_lvt l=21n nfin=1 $ static input

* nmos ring diode
Nvsnfeed vsn sum vdd vdd pmos_lvt l=84n nfin=240 $ fixed part, 240/132 of the summing diode
Nvsnfeed1 vsnpart1 sum vdd vdd pmos_lvt l=84n nfin=68 $ in while range0 is high
Nvsnfeed2 vsnpart2 sum vdd vdd pmos_lvt l=84n nfin=156 $ in while range1 is high
Nvsnfeed3 vsnpart3 sum vdd vdd pmos_lvt l=84n nfin=72 $ in while both are high
* Switch each segment by the range bits alone. A nor and a nand decoding the bits left 1-fin
* stack nodes that only leakage held, and the operating point of bias and idac at ff failed
* from them, as it did with the first segment switched through two switches in parallel
Nvsnswitch1 vsn range0b vsnpart1 vdd pmos_lvt l=21n nfin=68 $ about 10 mV across it, fins follow the segment
Nvsnswitch2 vsn range1b vsnpart2 vdd pmos_lvt l=21n nfin=156 $ as switch 1
* Keep the series switches as small as the segment. At twice its fins the first operating
* point of the bias deck at tt failed, and noopiter solved it (bias notes, Failures met)
Nvsnswitch3a vsnseries range0b vsnpart3 vdd pmos_lvt l=21n nfin=72 $ about 20 mV across the pair
Nvsnswitch3b vsn range1b vsnseries vdd pmos_lvt l=21n nfin=72 $ as switch 3a
Nvsndiode vsn vsn vss vss nmos_lvt l=84n nfin=120 $ half the ring's starving device
* Filter every source of the chain, but keep the time constant short: the filter holds
* the charge that a code step injects into sum, and 15 pF on the diode of 60 fins left
* the one-lsb step down 15 ns from half an lsb at ss
Cvsn vsn vss {10p*cscale} $ filter, returned to vss as the diode is. Twice the capacitor for twice the gm

* pmos ring diode
* The middle diode's copy into the vsp diode is 44/28, so the ring's pmos starving current
* is 0.78 of the nmos one, the flicker-optimal ratio of the two peak currents
Nmidfeed mid sum vdd vdd pmos_lvt l=84n nfin=120 $ half the vsn feed
Nmidfeed1 midpart1 sum vdd vdd pmos_lvt l=84n nfin=34 $ as the vsn segments
Nmidfeed2 midpart2 sum vdd vdd pmos_lvt l=84n nfin=78 $ as the vsn segments
Nmidfeed3 midpart3 sum vdd vdd pmos_lvt l=84n nfin=36 $ as the vsn segments
Nmidswitch1 mid range0b midpart1 vdd pmos_lvt l=21n nfin=68 $ as the vsn switches
Nmidswitch2 mid range1b midpart2 vdd pmos_lvt l=21n nfin=156 $ as the vsn switches
Nmidswitch3a midseries range0b midpart3 vdd pmos_lvt l=21n nfin=144 $ four times the segment, two in series
Nmidswitch3b mid range1b midseries vdd pmos_lvt l=21n nfin=144 $ as switch 3a
Nmiddiode mid mid vss vss nmos_lvt l=168n nfin=168 $ weak inversion, so its copy stays out of triode
Nvspfeed vsp mid vss vss nmos_lvt l=168n nfin=264 $ 1.57 times the middle diode
Nvspdiode vsp vsp vdd vdd pmos_lvt l=84n nfin=120 $ half the ring's starving device
* smaller than on vsn, as the pmos diode has less gm for its current, 2.0 mS against 3.4 mS at ss
Cvsp vsp vdd {6.6p*cscale} $ filter, returned to vdd as the diode is. Twice the capacitor for twice the gm

* wire loads
Cwsum sum vss {0.15f*wire}
Cwunit unit vss {0.15f*wire}
Cwunitsource unitsource vss {0.15f*wire}
Cwunitpart0 unitpart0 vss {0.15f*wire}
Cwunitpart1 unitpart1 vss {0.15f*wire}
Cwmid mid vss {0.15f*wire}
Cwrange0b range0b vss {0.15f*wire}
Cwrange1b range1b vss {0.15f*wire}
Cwvsnseries vsnseries vss {0.15f*wire}
Cwmidseries midseries vss {0.15f*wire}
Cwvsnpart1 vsnpart1 vss {0.15f*wire}
Cwvsnpart2 vsnpart2 vss {0.15f*wire}
Cwvsnpart3 vsnpart3 vss {0.15f*wire}
Cwmidpart1 midpart1 vss {0.15f*wire}
Cwmidpart2 midpart2 vss {0.15f*wire}
Cwmidpart3 midpart3 vss {0.15f*wire}
Cwtail0 tail0 vss {0.15f*wire}
Cwtail1 tail1 vss {0.15f*wire}
Cwtail2 tail2 vss {0.15f*wire}
Cwtail3 tail3 vss {0.15f*wire}
Cwtail4 tail4 vss {0.15f*wire}
Cwtail5 tail5 vss {0.15f*wire}
Cwdump dump vss {0.15f*wire}
.ends
