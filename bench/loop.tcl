# closed loop on transistors, sourced by bench/model.tcl after the model steps, whose
# figures give the preset codes and the running correction curve at this corner

set loop_target 4.0e9
set loop_ratio 16
set first_edge 1e-9
set reference_period 4e-9
set edge_time 50e-12
# largest time steps, tried in turn on a deck that stops. At ff and -40 C the detector's
# clock edges take a few ps, and with 2 ps steps some runs stopped with timestep too small
# at the late clock's edge
set loop_step_ladder {2p 1.5p 1p}

# main run, and the two resting-code runs, in reference periods
set main_periods 48
set loop_steps [list [list up 16 20e-12] [list down 28 -20e-12]]
# Run the resting codes for 32 periods, so that their last ten begin 88 ns in. Every loop deck
# starts under uic, which kicks vbn, and at ff the ring's free-running period still
# drifted by 0.1 % from 40 to 80 ns, which moved a 20-period run's last ten by 13 ps
set rest_periods 32
if {[info exists env(LOOP_PERIODS)]} {
    set main_periods $env(LOOP_PERIODS)
}

# reference pwl with phase steps, rail to rail, 40 ps from 10 to 90 percent
proc reference_points {vdd periods steps} {
    global first_edge reference_period edge_time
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
    return $points
}

proc loop_stop {periods} {
    global first_edge reference_period
    return [expr {$first_edge + ($periods + 0.5) * $reference_period}]
}

# the top level with its loads, ratio 16 and injection on, codes from sources or
# from the tracking filter
proc loop_deck {settings name periods steps preset tracking loop_step} {
    global root
    set vdd [dict get $settings vdd]
    lassign $preset range band code
    set stop [loop_stop $periods]

    set deck [deck_preamble $settings "closed loop $name at [dict get $settings corner]"]
    append deck ".include $root/cells/ilcm.sp\n"
    append deck "vdd vdd 0 {vdd}\nvring vring 0 {vdd}\n"
    append deck "vsource source 0 pwl([reference_points $vdd $periods $steps])\n"
    append deck "Rsource source ref_pad 100\n"
    append deck [band_sources $band]
    append deck [range_sources $range]
    append deck "\n* ratio 16, injection on, divider out of reset after twelve ring cycles\n"
    append deck [ilcm_top "pwl(0 0 3n 0 3.02n {vdd})"]
    if {$tracking} {
        set vvp [file join $root build rtl ftl_cosim.vvp]
        if {![file exists $vvp]} {
            fail "missing $vvp: run make first"
        }
        append deck {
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
"
    } else {
        append deck "\n* codes held, as the tracking filter holds them between steps\n"
        append deck [code_sources $code]
    }
    append deck "
* ring preset mid-swing, with the phase error that the first edges leave, and the bias
* and dac at their operating point. Preset the supplies too, because under uic a filter
* capacitor returned to a supply that starts at zero kicks its gate when the supply rises.
* Every other node starts discharged.
.ic v(vdd)=$vdd v(vring)=$vdd
.ic v(xilcm.n0)=0 v(xilcm.n1)=$vdd v(xilcm.n2)=0 v(xilcm.n3)=$vdd v(xilcm.n4)=0
[bias_point $settings $code xilcm. $range]
.options method=trap
.tran $loop_step [format %.6e $stop] 0 $loop_step uic
.control
run
wrdata [dict get $settings dir]/$name.txt v(ref) v(ph0) v(div) i(vdd) i(vring) v(early) v(late)
echo bench_complete
.endc
.end
"
    write_text [file join [dict get $settings dir] $name.sp] $deck
    return $stop
}

# decks side by side, each started again with the next smaller step as soon as its transient
# stops short
proc run_loop_decks {settings specs} {
    global loop_step_ladder loop_running
    set loop_running 0
    foreach spec $specs {
        start_loop_deck $settings $spec 0
    }
    while {$loop_running > 0} {
        vwait loop_running
    }
}

proc start_loop_deck {settings spec attempt} {
    global loop_step_ladder loop_running
    set dir [dict get $settings dir]
    set name [lindex $spec 0]
    set step [lindex $loop_step_ladder $attempt]
    loop_deck $settings {*}$spec $step
    set log [open [file join $dir $name.log] w]
    set channel [open "|ngspice -b [file join $dir $name.sp] 2>@1" r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list finish_loop_deck $settings $spec $attempt $channel $log]
    incr loop_running
}

proc finish_loop_deck {settings spec attempt channel log_channel} {
    global loop_step_ladder loop_running
    puts -nonewline $log_channel [read $channel]
    if {![eof $channel]} { return }
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message]
    close $log_channel
    set dir [dict get $settings dir]
    set name [lindex $spec 0]
    set step [lindex $loop_step_ladder $attempt]
    set log [file join $dir $name.log]
    if {[string match "*imestep too small*" [read_text $log]]} {
        file rename -force $log [file join $dir ${name}_$step.log]
        puts stderr "$name: timestep too small with $step steps, see ${name}_$step.log"
        if {$attempt + 1 >= [llength $loop_step_ladder]} {
            fail "$name stopped at every step of $loop_step_ladder"
        }
        start_loop_deck $settings $spec [expr {$attempt + 1}]
    } else {
        if {$status} { fail "ngspice failed on $name.sp: $message" }
        check_log $name.sp $log
        puts "${name}_step_ps = [string map {p {}} $step]"
    }
    incr loop_running -1
}

proc loop_bench {settings figures} {
    global loop_target loop_ratio main_periods rest_periods loop_steps
    set dir [dict get $settings dir]
    set vdd [dict get $settings vdd]
    foreach key {range band code correction_job} {
        if {![dict exists $figures $key]} { fail "the model steps gave no $key" }
    }
    set range [dict get $figures range]
    set band [dict get $figures band]
    set code [dict get $figures code]

    # codes around the preset while the correction curve runs, and the highest and lowest
    # that tracking holds there
    set runs {}
    for {set near [expr {max(0, $code - 5)}]} {$near <= min(63, $code + 5)} {incr near} {
        lappend runs [list $range $band $near]
    }
    set near_log [tune_ring $settings loop_near $runs]
    set correction [finish_correction [dict get $figures correction_job]]
    set resting [figure_lines [python_measure nukilcm.loop resting $near_log --correction $correction \
        --range $range --band $band --code $code --target $loop_target]]
    foreach key {rest_high rest_low rest_nearest rest_nearest_error_pct preset_error_pct} {
        if {![dict exists $resting $key]} { fail "no $key for the resting-code runs" }
        puts "$key = [dict get $resting $key]"
    }
    set high [dict get $resting rest_high]
    set low [dict get $resting rest_low]

    # main run from the held code nearest the target, so that tracking holds it through the
    # steps, with the two resting codes beside it
    set specs [list [list loop $main_periods $loop_steps [list $range $band [dict get $resting rest_nearest]] 1] \
        [list rest_high $rest_periods {} [list $range $band $high] 0]]
    set rests [list $dir/rest_high.txt]
    if {$low != $high} {
        lappend specs [list rest_low $rest_periods {} [list $range $band $low] 0]
        lappend rests $dir/rest_low.txt
    }
    run_loop_decks $settings $specs
    set main_stop [loop_stop $main_periods]
    set rest_stop [loop_stop $rest_periods]

    set step_arguments {}
    foreach step $loop_steps {
        lassign $step name period size
        lappend step_arguments --step $name:$period:$size
    }
    puts [python_measure nukilcm.loop run $dir/loop.txt --vdd $vdd --ratio $loop_ratio --stop $main_stop \
        {*}$step_arguments --offsets $dir/offsets.txt --correction $correction \
        --error [dict get $resting rest_nearest_error_pct] \
        {*}[concat {*}[lmap rest $rests {list --rest $rest}]] --rest-stop $rest_stop]
}
