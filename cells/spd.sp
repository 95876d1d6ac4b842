.subckt spd vdd vss d sclk_e sclk_l early late
* early sampler input stage
Nedp pe d vdd vdd pmos_lvt l=21n nfin=2 $ recharges xe within a low half of d
Necp xe sclk_e pe vdd pmos_lvt l=21n nfin=2 $ recharges xe within a low half of d
Nedn xe d vss vss nmos_lvt l=21n nfin=2 $ fast fall of xe, narrow aperture
* early sampler precharged stage
Nepre ye sclk_e vdd vdd pmos_lvt l=21n nfin=1 $ minimum, a whole period to precharge
Nexn ye xe me vss nmos_lvt l=21n nfin=6 $ fast fall of ye, narrow aperture
Necn me sclk_e vss vss nmos_lvt l=21n nfin=6 $ fast fall of ye, narrow aperture
* early sampler output stage
Neyp qe ye vdd vdd pmos_lvt l=21n nfin=1 $ minimum, light load on ye
Necq qe sclk_e ke vss nmos_lvt l=21n nfin=1 $ clock next to qe keeps history off ye
Neyn ke ye vss vss nmos_lvt l=21n nfin=1 $ minimum, light load on ye
* early hold and drive
Neop early qe vdd vdd pmos_lvt l=21n nfin=2 $ drives a logic input and route
Neon early qe vss vss nmos_lvt l=21n nfin=2 $ drives a logic input and route
Nekp qe early vdd vdd pmos_lvt l=252n nfin=1 $ weak keeper, no bias on the decision
Nekn qe early vss vss nmos_lvt l=252n nfin=1 $ weak keeper, no bias on the decision
* late sampler input stage
Nldp pl d vdd vdd pmos_lvt l=21n nfin=2 $ recharges xl within a low half of d
Nlcp xl sclk_l pl vdd pmos_lvt l=21n nfin=2 $ recharges xl within a low half of d
Nldn xl d vss vss nmos_lvt l=21n nfin=2 $ fast fall of xl, narrow aperture
* late sampler precharged stage
Nlpre yl sclk_l vdd vdd pmos_lvt l=21n nfin=1 $ minimum, a whole period to precharge
Nlxn yl xl ml vss nmos_lvt l=21n nfin=6 $ fast fall of yl, narrow aperture
Nlcn ml sclk_l vss vss nmos_lvt l=21n nfin=6 $ fast fall of yl, narrow aperture
* late sampler output stage
Nlyp ql yl vdd vdd pmos_lvt l=21n nfin=1 $ minimum, light load on yl
Nlcq ql sclk_l kl vss nmos_lvt l=21n nfin=1 $ clock next to ql keeps history off yl
Nlyn kl yl vss vss nmos_lvt l=21n nfin=1 $ minimum, light load on yl
* late hold and drive
Nlrp rl ql vdd vdd pmos_lvt l=21n nfin=1 $ minimum, drives the keeper only
Nlrn rl ql vss vss nmos_lvt l=21n nfin=1 $ minimum, drives the keeper only
Nlkp ql rl vdd vdd pmos_lvt l=252n nfin=1 $ weak keeper, no bias on the decision
Nlkn ql rl vss vss nmos_lvt l=252n nfin=1 $ weak keeper, no bias on the decision
Nlop late rl vdd vdd pmos_lvt l=21n nfin=2 $ drives a logic input and route
Nlon late rl vss vss nmos_lvt l=21n nfin=2 $ drives a logic input and route
* internal wire
Cwpe pe vss {0.15f*wire}
Cwxe xe vss {0.15f*wire}
Cwme me vss {0.15f*wire}
Cwye ye vss {0.15f*wire}
Cwke ke vss {0.15f*wire}
Cwqe qe vss {0.15f*wire}
Cwpl pl vss {0.15f*wire}
Cwxl xl vss {0.15f*wire}
Cwml ml vss {0.15f*wire}
Cwyl yl vss {0.15f*wire}
Cwkl kl vss {0.15f*wire}
Cwql ql vss {0.15f*wire}
Cwrl rl vss {0.15f*wire}
.ends
