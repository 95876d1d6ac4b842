.subckt ring_stage vdd vss vsn vsp in out band1 band2 band3 band4 band5 band6 band7
* inverter and starving pair
Nstarvep top vsp vdd vdd pmos_lvt l=42n nfin=120 $ mirrors vsp at ten times the idac diode
Npull out in top vdd pmos_lvt l=42n nfin=40 $ equal fins, the flicker optimum at tt is 1.11 to 1
Npush out in bottom vss nmos_lvt l=42n nfin=40 $ twice minimum length for flicker, outdrives the starving device
Nstarven bottom vsn vss vss nmos_lvt l=42n nfin=80 $ mirrors vsn at ten times the idac diode

* node capacitance
* keep the node mostly explicit capacitance, so that band steps are capacitor ratios and
* the buffer, tap and injector loads move the frequency by only a few percent
Cnode out vss {10.7f*cscale}

* band bank, thermometer coded
* capacitor k is connected while bandk is low, each 7.8 % of the node at band 7 above the next
Nswitch1 plate1 band1 vdd vdd pmos_lvt l=21n nfin=8 $ on resistance near 1.2 kohm, under 4 ps with its capacitor
Nswitch2 plate2 band2 vdd vdd pmos_lvt l=21n nfin=8 $ same as switch 1
Nswitch3 plate3 band3 vdd vdd pmos_lvt l=21n nfin=8 $ same as switch 1
Nswitch4 plate4 band4 vdd vdd pmos_lvt l=21n nfin=8 $ same as switch 1
Nswitch5 plate5 band5 vdd vdd pmos_lvt l=21n nfin=8 $ same as switch 1
Nswitch6 plate6 band6 vdd vdd pmos_lvt l=21n nfin=8 $ same as switch 1
Nswitch7 plate7 band7 vdd vdd pmos_lvt l=21n nfin=8 $ same as switch 1
Cband1 out plate1 {3.01f*cscale}
Cband2 out plate2 {2.79f*cscale}
Cband3 out plate3 {2.59f*cscale}
Cband4 out plate4 {2.41f*cscale}
Cband5 out plate5 {2.23f*cscale}
Cband6 out plate6 {2.07f*cscale}
Cband7 out plate7 {1.92f*cscale}

* wire loads
Cwtop top vss {0.15f*wire}
Cwbottom bottom vss {0.15f*wire}
Cwplate1 plate1 vss {0.15f*wire}
Cwplate2 plate2 vss {0.15f*wire}
Cwplate3 plate3 vss {0.15f*wire}
Cwplate4 plate4 vss {0.15f*wire}
Cwplate5 plate5 vss {0.15f*wire}
Cwplate6 plate6 vss {0.15f*wire}
Cwplate7 plate7 vss {0.15f*wire}
.ends
