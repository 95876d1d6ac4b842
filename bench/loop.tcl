source [file join [file dirname [info script]] common.tcl]

set settings [corner_settings]
set dir [dict get $settings dir]
set vdd [dict get $settings vdd]
set target 4.0e9
set ratio 16

# run length and phase steps, in reference periods
set periods 60
if {[info exists env(LOOP_PERIODS)]} {
    set periods $env(LOOP_PERIODS)
}
set steps [list [list up 20 20e-12] [list down 35 -20e-12]]
set first_edge 1e-9
set reference_period 4e-9
set edge_time 50e-12
set max_step 2p

# preset codes from the ring alone, as the ring bench finds them at this corner
set runs {}
foreach band {0 1 2 3 4 5 6 7} {
    lappend runs [list $band 32]
}
set band [python_measure nukilcm.tuning band [tune_ring $settings tune_bands $runs] $target]
set estimate [python_measure nukilcm.tuning code [tune_ring $settings tune_codes [list [list $band 0] [list $band 63]]] $band $target]

# the code is not linear in frequency over the span, so measure the codes around the
# estimate and keep the nearest: the injection holds only about 0.2 % of error
set runs {}
for {set code [expr {max(0, $estimate - 3)}]} {$code <= min(63, $estimate + 3)} {incr code} {
    lappend runs [list $band $code]
}
set code [python_measure nukilcm.tuning nearest [tune_ring $settings tune_near $runs] $band $target]
puts "preset_band = $band"
puts "preset_code = $code"

# reference with phase steps, rail to rail, 40 ps from 10 to 90 percent
set points "0 0"
set shift 0.0
for {set k 0} {$k <= $periods} {incr k} {
    foreach step $steps {
        lassign $step name period size
        if {$k == $period} {
            set shift [expr {$shift + $size}]
        }
    }
    set rise [expr {$first_edge + $k * $reference_period + $shift}]
    set fall [expr {$rise + $reference_period / 2}]
    append points " [format %.6e $rise] 0 [format %.6e [expr {$rise + $edge_time}]] $vdd"
    append points " [format %.6e $fall] $vdd [format %.6e [expr {$fall + $edge_time}]] 0"
}
set stop [expr {$first_edge + ($periods + 0.5) * $reference_period}]

set vvp [file join $root build rtl ftl_cosim.vvp]
if {![file exists $vvp]} {
    puts stderr "missing $vvp: run make first"
    exit 1
}

set deck [deck_preamble $settings "closed loop at [dict get $settings corner]"]
append deck ".include $root/cells/ilcm.sp\n"
append deck "vdd vdd 0 {vdd}\nvring vring 0 {vdd}\n"
append deck "vsource source 0 pwl($points)\n"
append deck {Rsource source ref_pad 100
}
append deck [band_sources $band]
append deck {
* ratio 16, injection on, divider out of reset after twelve ring cycles
vr0 r0 0 {vdd}
vr1 r1 0 0
vinject inj_en 0 {vdd}
vreset rst_n 0 pwl(0 0 3n 0 3.02n {vdd})

Xilcm vdd vring 0 ref_pad inj_en rst_n r0 r1
+ band1 band2 band3 band4 band5 band6 band7 d0 d1 d2 d3 d4 d5
+ ref div early late ph0 ph1 ph2 ph3 ph4 ilcm
Cload0 ph0 0 8f
Cload1 ph1 0 8f
Cload2 ph2 0 8f
Cload3 ph3 0 8f
Cload4 ph4 0 8f

* tracking filter in co-simulation, loaded with the preset at the first edge
vftlreset ftl_rst_n 0 pwl(0 0 0.3n 0 0.32n {vdd})
vftlenable ftl_enable 0 {vdd}
vftlload ftl_load 0 pwl(0 {vdd} 2n {vdd} 2.02n 0)
}
append deck [code_sources $code vpreset preset]
append deck "
Abridgein \[ref ftl_rst_n ftl_enable early late ftl_load preset5 preset4 preset3 preset2 preset1 preset0\]
+ \[dclk drst denable dearly dlate dload dp5 dp4 dp3 dp2 dp1 dp0\] bridgein
.model bridgein adc_bridge in_low=[expr {$vdd / 2}] in_high=[expr {$vdd / 2}] rise_delay=1p fall_delay=1p
Aftl \[dclk drst denable dearly dlate dload dp5 dp4 dp3 dp2 dp1 dp0\]
+ \[dc5 dc4 dc3 dc2 dc1 dc0 dup ddown\] ftl
.model ftl d_cosim simulation=\"ivlng\" sim_args=\[\"$vvp\"\] delay=1p
Abridgeout \[dc5 dc4 dc3 dc2 dc1 dc0 dup ddown\] \[d5 d4 d3 d2 d1 d0 up down\] bridgeout
.model bridgeout dac_bridge out_low=0 out_high=$vdd out_undef=[expr {$vdd / 2}] t_rise=10p t_fall=10p

* ring preset mid-swing, with the phase error that the first edges leave, and the bias
* and dac at their operating point. Every other node starts discharged.
.ic v(xilcm.n0)=0 v(xilcm.n1)=$vdd v(xilcm.n2)=0 v(xilcm.n3)=$vdd v(xilcm.n4)=0
[bias_point $settings $code xilcm.]
.options method=trap
.tran $max_step [format %.6e $stop] 0 $max_step uic
.control
run
wrdata $dir/loop.txt v(ref) v(ph0) v(div) i(vdd) i(vring) v(early) v(late)
echo bench_complete
.endc
.end
"
write_text [file join $dir loop.sp] $deck
run_ngspice $dir loop.sp

set step_arguments {}
foreach step $steps {
    lassign $step name period size
    lappend step_arguments --step $name:$period
}
puts [python_measure nukilcm.loop $dir/loop.txt --vdd $vdd --ratio $ratio --stop $stop {*}$step_arguments --offsets $dir/offsets.txt]
