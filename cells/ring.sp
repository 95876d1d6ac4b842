.subckt ring vdd vss vsn vsp band1 band2 band3 band4 band5 band6 band7 n0 n1 n2 n3 n4
* five stages, rising edges in the order n0 n2 n4 n1 n3
Xstage0 vdd vss vsn vsp n4 n0 band1 band2 band3 band4 band5 band6 band7 ring_stage
Xstage1 vdd vss vsn vsp n0 n1 band1 band2 band3 band4 band5 band6 band7 ring_stage
Xstage2 vdd vss vsn vsp n1 n2 band1 band2 band3 band4 band5 band6 band7 ring_stage
Xstage3 vdd vss vsn vsp n2 n3 band1 band2 band3 band4 band5 band6 band7 ring_stage
Xstage4 vdd vss vsn vsp n3 n4 band1 band2 band3 band4 band5 band6 band7 ring_stage

* dummy injectors, the real one sits on n0 outside
Xdummyinject1 vss vsn vss n1 injector
Xdummyinject2 vss vsn vss n2 injector
Xdummyinject3 vss vsn vss n3 injector
Xdummyinject4 vss vsn vss n4 injector

* dummy taps, the real ones sit on n2 and n4 outside
Xdummytap0 vdd vss n0 tap0 outbuf
Xdummytap1 vdd vss n1 tap1 outbuf
Xdummytap3 vdd vss n3 tap3 outbuf

* tap outputs carry the route of a real tap
Cwtap0 tap0 vss {1f*wire}
Cwtap1 tap1 vss {1f*wire}
Cwtap3 tap3 vss {1f*wire}
.ends
