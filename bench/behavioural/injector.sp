.subckt injector vss vsn pulse node
* pull-down that follows the starving current, at a fixed share of a ring stage's
.param share=0.5 threshold=0.2
Bpull node vss I = share * 0.84m * pow(max(v(vsn) - threshold, 0) / (0.45 - threshold), 2) * (0.5 + 0.5 * tanh((v(pulse) - vdd / 2) / 0.02)) * tanh(max(v(node), 0) / 0.05)
.ends
