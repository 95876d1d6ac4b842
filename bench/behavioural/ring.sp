.subckt ring vdd vss vsn vsp band1 band2 band3 band4 band5 band6 band7 n0 n1 n2 n3 n4
* peak current of one starving device, square law fitted near vsn = 0.45 V at tt
.param peak_at_045=0.84m threshold=0.2 node=45.5f
Bband band vss V = (v(band1) + v(band2) + v(band3) + v(band4) + v(band5) + v(band6) + v(band7)) / vdd
Bpeak peak vss V = peak_at_045 * pow(max(v(vsn) - threshold, 0) / (0.45 - threshold), 2) / pow(1.078, 7 - v(band)) * 1e3
Bstage0 vdd n0 I = v(peak) * 1e-3 * (0.5 - 0.5 * tanh((v(n4) - vdd / 2) / 0.02)) * tanh(max(vdd - v(n0), 0) / 0.05) - v(peak) * 1e-3 * (0.5 + 0.5 * tanh((v(n4) - vdd / 2) / 0.02)) * tanh(max(v(n0), 0) / 0.05)
Bstage1 vdd n1 I = v(peak) * 1e-3 * (0.5 - 0.5 * tanh((v(n0) - vdd / 2) / 0.02)) * tanh(max(vdd - v(n1), 0) / 0.05) - v(peak) * 1e-3 * (0.5 + 0.5 * tanh((v(n0) - vdd / 2) / 0.02)) * tanh(max(v(n1), 0) / 0.05)
Bstage2 vdd n2 I = v(peak) * 1e-3 * (0.5 - 0.5 * tanh((v(n1) - vdd / 2) / 0.02)) * tanh(max(vdd - v(n2), 0) / 0.05) - v(peak) * 1e-3 * (0.5 + 0.5 * tanh((v(n1) - vdd / 2) / 0.02)) * tanh(max(v(n2), 0) / 0.05)
Bstage3 vdd n3 I = v(peak) * 1e-3 * (0.5 - 0.5 * tanh((v(n2) - vdd / 2) / 0.02)) * tanh(max(vdd - v(n3), 0) / 0.05) - v(peak) * 1e-3 * (0.5 + 0.5 * tanh((v(n2) - vdd / 2) / 0.02)) * tanh(max(v(n3), 0) / 0.05)
Bstage4 vdd n4 I = v(peak) * 1e-3 * (0.5 - 0.5 * tanh((v(n3) - vdd / 2) / 0.02)) * tanh(max(vdd - v(n4), 0) / 0.05) - v(peak) * 1e-3 * (0.5 + 0.5 * tanh((v(n3) - vdd / 2) / 0.02)) * tanh(max(v(n4), 0) / 0.05)
C0 n0 vss {node}
C1 n1 vss {node}
C2 n2 vss {node}
C3 n3 vss {node}
C4 n4 vss {node}
.ends
