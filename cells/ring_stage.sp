.subckt ring_stage vdd vss vsn vsp in out band1 band2 band3 band4 band5 band6 band7
* starving pair
* The pair carries the flicker-optimal ratio of peak currents, PMOS at 0.78 of NMOS
* (weffP/weffN = sqrt(KFP/KFN) at tt). The ratio is set by the idac's two diodes, so both
* devices keep one size. 240 fins at 84 nm give nfin x L / 21 nm = 960, a threshold sigma of
* 0.97 mV, at about 3.5 uA a fin at ss for 4.0 GHz, in moderate inversion
Nstarvep top vsp vdd vdd pmos_lvt l=84n nfin=240 $ mirrors vsp at twice the idac diode
Nstarven bottom vsn vss vss nmos_lvt l=84n nfin=240 $ mirrors vsn at twice the idac diode

* inverter
* The inverter devices carry about three times the starving current at ss (vgs = vdd,
* vds = vdd/2). Larger devices add their own capacitance, the ring then needs more current
* for the same frequency, and the ratio stays near three
Npull out in top vdd pmos_lvt l=42n nfin=152 $ 1.9 mA at ss, 2.9 times the starving current at 4.0 GHz
Npush out in bottom vss nmos_lvt l=42n nfin=125 $ 2.5 mA at ss, 2.97 times the starving current at 4.0 GHz

* band bank, thermometer coded
* Capacitor k is a pmos gate on the node, switched in while bandk is low by driving its
* channel to vdd, where it inverts over the low half of the swing. With bandk high its
* channel sits at vss and it never inverts. A gate capacitor follows the process as the
* inverter's own capacitance does, so the band step in frequency stays 5 to 7 % at every
* corner, where fixed capacitors that follow cscale gave 5.4 % at ff and 8 % at ss
Nplateup1 plate1 band1 vdd vdd pmos_lvt l=21n nfin=8 $ on resistance near 1.2 kohm, under 4 ps with its capacitor
Nplatedown1 plate1 band1 vss vss nmos_lvt l=21n nfin=2 $ holds the channel at vss, never left floating
Nplateup2 plate2 band2 vdd vdd pmos_lvt l=21n nfin=8 $ same as plate up 1
Nplatedown2 plate2 band2 vss vss nmos_lvt l=21n nfin=2 $ same as plate down 1
Nplateup3 plate3 band3 vdd vdd pmos_lvt l=21n nfin=8 $ same as plate up 1
Nplatedown3 plate3 band3 vss vss nmos_lvt l=21n nfin=2 $ same as plate down 1
Nplateup4 plate4 band4 vdd vdd pmos_lvt l=21n nfin=8 $ same as plate up 1
Nplatedown4 plate4 band4 vss vss nmos_lvt l=21n nfin=2 $ same as plate down 1
Nplateup5 plate5 band5 vdd vdd pmos_lvt l=21n nfin=8 $ same as plate up 1
Nplatedown5 plate5 band5 vss vss nmos_lvt l=21n nfin=2 $ same as plate down 1
Nplateup6 plate6 band6 vdd vdd pmos_lvt l=21n nfin=8 $ same as plate up 1
Nplatedown6 plate6 band6 vss vss nmos_lvt l=21n nfin=2 $ same as plate down 1
Nplateup7 plate7 band7 vdd vdd pmos_lvt l=21n nfin=8 $ same as plate up 1
Nplatedown7 plate7 band7 vss vss nmos_lvt l=21n nfin=2 $ same as plate down 1
Nband1 plate1 out plate1 vdd pmos_lvt l=84n nfin=24 $ a step near 6 % at tt, one fin less each band above
Nband2 plate2 out plate2 vdd pmos_lvt l=84n nfin=23
Nband3 plate3 out plate3 vdd pmos_lvt l=84n nfin=22
Nband4 plate4 out plate4 vdd pmos_lvt l=84n nfin=21
Nband5 plate5 out plate5 vdd pmos_lvt l=84n nfin=20
Nband6 plate6 out plate6 vdd pmos_lvt l=84n nfin=19
Nband7 plate7 out plate7 vdd pmos_lvt l=84n nfin=18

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
