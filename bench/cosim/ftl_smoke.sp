ilcm_ftl in d_cosim, one window of lates

* stimulus, 250 MHz reference with rising edges at 2 ns + k 4 ns
vclk clk 0 pulse(0 0.7 2n 20p 20p 1.98n 4n)
vrst rst_n 0 pwl(0 0 5n 0 5.02n 0.7)
* tracking held off for eight edges after reset, which must leave the code at 32
venable enable 0 pwl(0 0 37n 0 37.02n 0.7)
vearly early 0 0
vlate late 0 0.7
vload load 0 0
vcode_load code_load 0 0

* threshold at mid-rail with no unknown band, since 0 to x and x to 1 are both rising edges
abridge_in [clk rst_n enable early late load code_load code_load code_load code_load code_load code_load]
+ [d_clk d_rst_n d_enable d_early d_late d_load d_cl5 d_cl4 d_cl3 d_cl2 d_cl1 d_cl0] bridge_in
.model bridge_in adc_bridge in_low=0.35 in_high=0.35 rise_delay=1p fall_delay=1p

aftl [d_clk d_rst_n d_enable d_early d_late d_load d_cl5 d_cl4 d_cl3 d_cl2 d_cl1 d_cl0]
+ [d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_up d_down] ftl_cosim
* path from the repository root, replaced by an absolute one in generated decks
.model ftl_cosim d_cosim simulation="ivlng" sim_args=["build/rtl/ftl_cosim.vvp"] delay=1p

abridge_out [d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_up d_down]
+ [code5 code4 code3 code2 code1 code0 up down] bridge_out
.model bridge_out dac_bridge out_low=0 out_high=0.7 out_undef=0.35 t_rise=10p t_fall=10p

.tran 10p 280n

.control
run
let t_end_ns = time[length(time) - 1] * 1e9
meas tran c5a find v(code5) at=160n
meas tran c4a find v(code4) at=160n
meas tran c3a find v(code3) at=160n
meas tran c2a find v(code2) at=160n
meas tran c1a find v(code1) at=160n
meas tran c0a find v(code0) at=160n
meas tran c5b find v(code5) at=279n
meas tran c4b find v(code4) at=279n
meas tran c3b find v(code3) at=279n
meas tran c2b find v(code2) at=279n
meas tran c1b find v(code1) at=279n
meas tran c0b find v(code0) at=279n
meas tran t_step when v(code0)=0.35 rise=1
meas tran up_time integ v(up) from=0 to=280n
meas tran down_time integ v(down) from=0 to=280n
let code_before = 32 * (c5a gt 0.35) + 16 * (c4a gt 0.35) + 8 * (c3a gt 0.35) + 4 * (c2a gt 0.35) + 2 * (c1a gt 0.35) + (c0a gt 0.35)
let code_after = 32 * (c5b gt 0.35) + 16 * (c4b gt 0.35) + 8 * (c3b gt 0.35) + 4 * (c2b gt 0.35) + 2 * (c1b gt 0.35) + (c0b gt 0.35)
let t_step_ns = t_step * 1e9
* each strobe lasts one reference period
let steps_up = up_time / (0.7 * 4n)
let steps_down = down_time / (0.7 * 4n)
echo "t_end_ns = $&t_end_ns"
echo "code_before = $&code_before"
echo "code_after = $&code_after"
echo "t_step_ns = $&t_step_ns"
echo "steps_up = $&steps_up"
echo "steps_down = $&steps_down"
.endc

.end
