.subckt injector vss vsn pulse node
* switch above the starving device, so the node sees one drain
Nswitch node pulse tail vss nmos_lvt l=21n nfin=50 $ limits the current while its gate ramps, sets beta
Nstarve tail vsn vss vss nmos_lvt l=84n nfin=130 $ ring's starving length, caps the current, sets the hold range

* wire load
Cwtail tail vss {0.15f*wire}
.ends
