.subckt refbuf vdd vss ref_pad ref
* input inverter
Npin mid ref_pad vdd vdd pmos_lvt l=21n nfin=2 $ small, loads the pin through 100 ohm
Nnin mid ref_pad vss vss nmos_lvt l=21n nfin=2 $ small, loads the pin through 100 ohm
* output inverter
Npout ref mid vdd vdd pmos_lvt l=21n nfin=10 $ 3 fF rising under 20 ps at ss
Nnout ref mid vss vss nmos_lvt l=21n nfin=8 $ 3 fF falling under 20 ps at ss
Cwmid mid vss {0.15f*wire}
.ends
