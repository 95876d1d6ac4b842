.subckt phasebuf vdd vss in out
* input inverter
* The input nmos sets each phase's rising edge, and its threshold offset over the ring
* node's slope of about 14 mV/ps was most of the phase spacing error. A longer device
* gives more area for its gate charge, since the fin's fringe charge does not grow with
* length, and its slower pull on mid adds little
* The input pmos still conducts as the input nmos turns on, and with 4 fins at minimum
* length its 15 mV offset sigma moved the phase intervals by up to 0.2 ps
Npin mid in vdd vdd pmos_lvt l=84n nfin=3 $ 8.7 mV sigma at under a third of the drive, mid back to 80 % in 71 ps at ss
Nnin mid in vss vss nmos_lvt l=84n nfin=32 $ 2.65 mV sigma for 2.2 fC of gate charge at ss, the ring about 4 % slower than with 24 fins at 42 nm
* output inverter
Npout out mid vdd vdd pmos_lvt l=21n nfin=20 $ 8 fF rising under 25 ps at ss
Nnout out mid vss vss nmos_lvt l=21n nfin=14 $ 8 fF falling under 25 ps at ss
Cwmid mid vss {0.15f*wire}
.ends
