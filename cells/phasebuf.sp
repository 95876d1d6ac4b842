.subckt phasebuf vdd vss in out
* input inverter
* The input nmos sets each phase's rising edge, and its threshold offset, over the ring
* node's slope of about 35 mV/ps, was most of the phase spacing error with 4 fins.
* Offset sigma falls as the square root of its fins, and a longer device is slower by as
* much as it matches better, so it grows in fins at twice the minimum length
Npin mid in vdd vdd pmos_lvt l=21n nfin=4 $ falling input only, each phase is a rising edge
Nnin mid in vss vss nmos_lvt l=42n nfin=24 $ 4.3 mV sigma against 10.6 mV, the ring 3.5 % slower at ss
* output inverter
Npout out mid vdd vdd pmos_lvt l=21n nfin=20 $ 8 fF rising under 25 ps at ss
Nnout out mid vss vss nmos_lvt l=21n nfin=14 $ 8 fF falling under 25 ps at ss
Cwmid mid vss {0.15f*wire}
.ends
