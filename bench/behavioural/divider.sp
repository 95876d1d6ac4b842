.subckt divider vdd vss clk rst_n r0 r1 div
* ratio 16 only
Aclock [clk] [digital_clock] clock_bridge
.model clock_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
Adivide digital_clock digital_div divide
.model divide d_fdiv div_factor=16 rise_delay=1p fall_delay=1p
Aout [digital_div] [div] out_bridge
.model out_bridge dac_bridge out_low=0 out_high={vdd} t_rise=10p t_fall=10p
.ends
