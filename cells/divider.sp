.subckt divider vdd vss clk rst_n r0 r1 div

* prescaler, tspc divide by two
Nprescale_data_p prescale_stack half vdd vdd pmos_lvt l=21n nfin=2 $ charges sample within half a clock
Nprescale_clock_p prescale_sample clk prescale_stack vdd pmos_lvt l=21n nfin=2 $ same as its series pair
Nprescale_data_n prescale_sample half vss vss nmos_lvt l=21n nfin=1 $ discharges sample alone
Nprescale_eval_p prescale_eval clk vdd vdd pmos_lvt l=21n nfin=2 $ precharges eval within half a clock
Nprescale_eval_n prescale_eval prescale_sample prescale_eval_stack vss nmos_lvt l=21n nfin=2 $ series pair sets the evaluate time
Nprescale_eval_clock prescale_eval_stack clk vss vss nmos_lvt l=21n nfin=2 $ same as its series pair
Nprescale_out_p half prescale_eval vdd vdd pmos_lvt l=21n nfin=3 $ drives twenty counter clock fins
Nprescale_out_clock half clk half_stack vss nmos_lvt l=21n nfin=3 $ drives twenty counter clock fins
Nprescale_out_n half_stack prescale_eval vss vss nmos_lvt l=21n nfin=3 $ same as its series pair
Cwprescale_stack prescale_stack vss {0.15f*wire}
Cwprescale_sample prescale_sample vss {0.15f*wire}
Cwprescale_eval prescale_eval vss {0.15f*wire}
Cwprescale_eval_stack prescale_eval_stack vss {0.15f*wire}
Cwhalf half vss {0.15f*wire}
Cwhalf_stack half_stack vss {0.15f*wire}

* counter feedback merged into flop 1
* Each flop inverts, so bit1, bit3 and bit5 carry !q1, !q3 and !q5. sample1 is the
* complement of q1 next = (r1 & !q5) | (!q4 & (!q3 | (q1 & r0))), from bit5, sample5 (!q4),
* bit3 and sample2 (q1). The q1 term makes ratio 16 self-correcting.
* Keep the clocked pmos next to sample1: above the gate, the gate's inner nodes share charge
* with sample1 while half is high and corrupt the sampled bit.
Nfeedback_long_p feedback_pull bit5 vdd vdd pmos_lvt l=21n nfin=1 $ minimum, half rate
Nfeedback_ratio1_p feedback_pull r1 vdd vdd pmos_lvt l=21n nfin=1 $ minimum, static input
Nfeedback_short_p feedback_clock sample5 feedback_pull vdd pmos_lvt l=21n nfin=1 $ minimum, half rate
Nfeedback_seven_p feedback_seven bit3 feedback_pull vdd pmos_lvt l=21n nfin=1 $ minimum, half rate
Nfeedback_first_p feedback_clock sample2 feedback_seven vdd pmos_lvt l=21n nfin=1 $ minimum, half rate
Nfeedback_ratio0_p feedback_clock r0 feedback_seven vdd pmos_lvt l=21n nfin=1 $ minimum, static input
Nfeedback_clock_p sample1 half feedback_clock vdd pmos_lvt l=21n nfin=1 $ minimum, half rate
Nfeedback_long_n sample1 bit5 feedback_long vss nmos_lvt l=21n nfin=1 $ minimum, half rate
Nfeedback_ratio1_n feedback_long r1 feedback_foot vss nmos_lvt l=21n nfin=1 $ minimum, static input
Nfeedback_short_n sample1 sample5 feedback_short vss nmos_lvt l=21n nfin=1 $ minimum, half rate
Nfeedback_seven_n feedback_short bit3 feedback_foot vss nmos_lvt l=21n nfin=1 $ minimum, half rate
Nfeedback_first_n feedback_short sample2 feedback_eight vss nmos_lvt l=21n nfin=1 $ minimum, half rate
Nfeedback_ratio0_n feedback_eight r0 feedback_foot vss nmos_lvt l=21n nfin=1 $ minimum, static input
Cwfeedback_pull feedback_pull vss {0.15f*wire}
Cwfeedback_seven feedback_seven vss {0.15f*wire}
Cwfeedback_clock feedback_clock vss {0.15f*wire}
Cwfeedback_long feedback_long vss {0.15f*wire}
Cwfeedback_short feedback_short vss {0.15f*wire}
Cwfeedback_eight feedback_eight vss {0.15f*wire}
Cwfeedback_foot feedback_foot vss {0.15f*wire}

* reset loads zeros
Nreset_p sample1 rst_n vdd vdd pmos_lvt l=21n nfin=1 $ minimum, static input
Nreset_n feedback_foot rst_n vss vss nmos_lvt l=21n nfin=1 $ minimum, static input

* flop 1
Nbit1_eval_p eval1 half vdd vdd pmos_lvt l=21n nfin=1 $ minimum, half rate
Nbit1_eval_n eval1 sample1 eval1_stack vss nmos_lvt l=21n nfin=1 $ minimum, half rate
Nbit1_eval_clock eval1_stack half vss vss nmos_lvt l=21n nfin=1 $ minimum, half rate
Nbit1_out_p bit1 eval1 vdd vdd pmos_lvt l=21n nfin=1 $ minimum, half rate
Nbit1_out_clock bit1 half bit1_stack vss nmos_lvt l=21n nfin=1 $ minimum, half rate
Nbit1_out_n bit1_stack eval1 vss vss nmos_lvt l=21n nfin=1 $ minimum, half rate
Cwsample1 sample1 vss {0.15f*wire}
Cweval1 eval1 vss {0.15f*wire}
Cweval1_stack eval1_stack vss {0.15f*wire}
Cwbit1 bit1 vss {0.15f*wire}
Cwbit1_stack bit1_stack vss {0.15f*wire}

* flop 2
Nbit2_data_p sample2_stack bit1 vdd vdd pmos_lvt l=21n nfin=1 $ minimum, half rate
Nbit2_clock_p sample2 half sample2_stack vdd pmos_lvt l=21n nfin=1 $ minimum, half rate
Nbit2_data_n sample2 bit1 vss vss nmos_lvt l=21n nfin=1 $ minimum, half rate
Nbit2_eval_p eval2 half vdd vdd pmos_lvt l=21n nfin=1 $ minimum, half rate
Nbit2_eval_n eval2 sample2 eval2_stack vss nmos_lvt l=21n nfin=1 $ minimum, half rate
Nbit2_eval_clock eval2_stack half vss vss nmos_lvt l=21n nfin=1 $ minimum, half rate
Nbit2_out_p bit2 eval2 vdd vdd pmos_lvt l=21n nfin=1 $ minimum, half rate
Nbit2_out_clock bit2 half bit2_stack vss nmos_lvt l=21n nfin=1 $ minimum, half rate
Nbit2_out_n bit2_stack eval2 vss vss nmos_lvt l=21n nfin=1 $ minimum, half rate
Cwsample2_stack sample2_stack vss {0.15f*wire}
Cwsample2 sample2 vss {0.15f*wire}
Cweval2 eval2 vss {0.15f*wire}
Cweval2_stack eval2_stack vss {0.15f*wire}
Cwbit2 bit2 vss {0.15f*wire}
Cwbit2_stack bit2_stack vss {0.15f*wire}

* flop 3
Nbit3_data_p sample3_stack bit2 vdd vdd pmos_lvt l=21n nfin=1 $ minimum, half rate
Nbit3_clock_p sample3 half sample3_stack vdd pmos_lvt l=21n nfin=1 $ minimum, half rate
Nbit3_data_n sample3 bit2 vss vss nmos_lvt l=21n nfin=1 $ minimum, half rate
Nbit3_eval_p eval3 half vdd vdd pmos_lvt l=21n nfin=1 $ minimum, half rate
Nbit3_eval_n eval3 sample3 eval3_stack vss nmos_lvt l=21n nfin=1 $ minimum, half rate
Nbit3_eval_clock eval3_stack half vss vss nmos_lvt l=21n nfin=1 $ minimum, half rate
Nbit3_out_p bit3 eval3 vdd vdd pmos_lvt l=21n nfin=1 $ minimum, half rate
Nbit3_out_clock bit3 half bit3_stack vss nmos_lvt l=21n nfin=1 $ minimum, half rate
Nbit3_out_n bit3_stack eval3 vss vss nmos_lvt l=21n nfin=1 $ minimum, half rate
Cwsample3_stack sample3_stack vss {0.15f*wire}
Cwsample3 sample3 vss {0.15f*wire}
Cweval3 eval3 vss {0.15f*wire}
Cweval3_stack eval3_stack vss {0.15f*wire}
Cwbit3 bit3 vss {0.15f*wire}
Cwbit3_stack bit3_stack vss {0.15f*wire}

* flop 4
Nbit4_data_p sample4_stack bit3 vdd vdd pmos_lvt l=21n nfin=1 $ minimum, half rate
Nbit4_clock_p sample4 half sample4_stack vdd pmos_lvt l=21n nfin=1 $ minimum, half rate
Nbit4_data_n sample4 bit3 vss vss nmos_lvt l=21n nfin=1 $ minimum, half rate
Nbit4_eval_p eval4 half vdd vdd pmos_lvt l=21n nfin=1 $ minimum, half rate
Nbit4_eval_n eval4 sample4 eval4_stack vss nmos_lvt l=21n nfin=1 $ minimum, half rate
Nbit4_eval_clock eval4_stack half vss vss nmos_lvt l=21n nfin=1 $ minimum, half rate
Nbit4_out_p bit4 eval4 vdd vdd pmos_lvt l=21n nfin=1 $ minimum, half rate
Nbit4_out_clock bit4 half bit4_stack vss nmos_lvt l=21n nfin=1 $ minimum, half rate
Nbit4_out_n bit4_stack eval4 vss vss nmos_lvt l=21n nfin=1 $ minimum, half rate
Cwsample4_stack sample4_stack vss {0.15f*wire}
Cwsample4 sample4 vss {0.15f*wire}
Cweval4 eval4 vss {0.15f*wire}
Cweval4_stack eval4_stack vss {0.15f*wire}
Cwbit4 bit4 vss {0.15f*wire}
Cwbit4_stack bit4_stack vss {0.15f*wire}

* flop 5
Nbit5_data_p sample5_stack bit4 vdd vdd pmos_lvt l=21n nfin=1 $ minimum, half rate
Nbit5_clock_p sample5 half sample5_stack vdd pmos_lvt l=21n nfin=1 $ minimum, half rate
Nbit5_data_n sample5 bit4 vss vss nmos_lvt l=21n nfin=1 $ minimum, half rate
Nbit5_eval_p eval5 half vdd vdd pmos_lvt l=21n nfin=1 $ minimum, half rate
Nbit5_eval_n eval5 sample5 eval5_stack vss nmos_lvt l=21n nfin=1 $ minimum, half rate
Nbit5_eval_clock eval5_stack half vss vss nmos_lvt l=21n nfin=1 $ minimum, half rate
Nbit5_out_p bit5 eval5 vdd vdd pmos_lvt l=21n nfin=1 $ minimum, half rate
Nbit5_out_clock bit5 half bit5_stack vss nmos_lvt l=21n nfin=1 $ minimum, half rate
Nbit5_out_n bit5_stack eval5 vss vss nmos_lvt l=21n nfin=1 $ minimum, half rate
Cwsample5_stack sample5_stack vss {0.15f*wire}
Cwsample5 sample5 vss {0.15f*wire}
Cweval5 eval5 vss {0.15f*wire}
Cweval5_stack eval5_stack vss {0.15f*wire}
Cwbit5 bit5 vss {0.15f*wire}
Cwbit5_stack bit5_stack vss {0.15f*wire}

* output buffer
Ndiv_p div bit5 vdd vdd pmos_lvt l=21n nfin=2 $ sharp edge into route and logic
Ndiv_n div bit5 vss vss nmos_lvt l=21n nfin=2 $ sharp edge into route and logic
.ends
