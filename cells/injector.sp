.subckt injector vss vsn pulse node
* switch above the starving device, so the node sees one small drain
Nswitch node pulse tail vss nmos_lvt l=21n nfin=8 $ minimum length, on resistance well under the starving device
Nstarve tail vsn vss vss nmos_lvt l=42n nfin=14 $ ring starving length, so its current follows the ring's, fins set beta

* wire load
Cwtail tail vss {0.15f*wire}
.ends
