.subckt outbuf vdd vss in out
* input inverter
Npin mid in vdd vdd pmos_lvt l=21n nfin=4 $ four fins halve the delay mismatch, the ring node is 25 fF
Nnin mid in vss vss nmos_lvt l=42n nfin=4 $ twice minimum length, less mismatch on rising edges
* output inverter
Npout out mid vdd vdd pmos_lvt l=21n nfin=20 $ 8 fF rising under 25 ps at ss
Nnout out mid vss vss nmos_lvt l=21n nfin=14 $ 8 fF falling under 25 ps at ss
Cwmid mid vss {0.15f*wire}
.ends
