# closed loop on transistors, sourced by bench/model.tcl after the model steps, whose
# figures give the preset codes and the running correction curve at this corner

# The two-run form of the architecture (Budgets): the settling from the preset and through
# the steps is the model's, on the ring's tuning and correction curve fitted at this
# corner, and the transistor runs start in lock. One step run from the held code nearest
# the target, with the tracking filter in co-simulation, moves the reference later and
# then back, and gives each sign's phase-step response, and each code where tracking
# rests runs with the code held.
set loop_target 4.0e9
set loop_ratio 16
set reference_period 4e-9
# largest time steps, tried in turn on a deck that stops, from 1.5 ps at ff (detector_ladder)
set loop_step_ladder {2p 1.5p 1p}
# codes either side of the preset in the tuning runs, enough for every code that rests
# inside the window at an LSB of 0.10 % and a window 25 ps off centre. Three were too few
# at ss, whose window sat 22.8 ps off centre
set near_codes 5

# first reference edge after the divider leaves reset at 3 ns
set start_after 3.5e-9
# step run: the reference moves 20 ps later at edge 3 and back at edge 9, and each step's
# response is read over the six periods after it. The periods before the first step give
# the run's spur and power
set steps [list [list up 3 20e-12] [list down 9 -20e-12]]
set step_periods 15
# resting runs, judged on their last periods. Started from the curve's rest lead, a run
# sits within 0.3 ps of its rest from its first period
set rest_periods 5
set rest_window 3
# the records end half a nanosecond after the last reference edge, where the last period's
# figures are read
set record_tail 0.5e-9

# reference edge times from the first, each moved by the sizes of the moves {edge size}
# at or before it
proc loop_edges {first periods {moves ""}} {
    global reference_period
    set edges {}
    for {set k 0} {$k <= $periods} {incr k} {
        set edge [expr {$first + $k * $reference_period}]
        foreach move $moves {
            lassign $move at size
            if {$k >= $at} { set edge [expr {$edge + $size}] }
        }
        lappend edges $edge
    }
    return $edges
}

# the top level with its loads, ratio 16 and injection on, codes from sources or from the
# tracking filter, with the operating point held as the correction decks hold it
proc loop_deck {settings name edges preset tracking} {
    global root reference_period
    set vdd [dict get $settings vdd]
    lassign $preset range band code
    set stop [expr {[lindex $edges end] + $::record_tail}]

    set deck [deck_preamble $settings "closed loop $name at [dict get $settings corner]"]
    append deck ".include $root/cells/ilcm.sp\n"
    append deck "vdd vdd 0 {vdd}\nvring vring 0 {vdd}\n"
    append deck "vsource source 0 pwl([reference_pwl $vdd $edges])\n"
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
* tracking filter in co-simulation, loaded with the preset at the first reference edge
vftlreset ftl_rst_n 0 pwl(0 0 0.3n 0 0.32n {vdd})
vftlenable ftl_enable 0 {vdd}
}
        # on the reference's grid, as its corners are (reference_pwl)
        set release [expr {round(([lindex $edges 0] + 1e-9) / 2e-12) * 2e-12}]
        append deck "vftlload ftl_load 0 pwl(0 {vdd} [format %.6e $release] {vdd} [format %.6e [expr {$release + 20e-12}]] 0)\n"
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
    append deck "\n* operating point with the ring mid-swing, the divider at its reset state and the\n"
    append deck "* bias and dac at their own operating point\n"
    append deck [ilcm_holds $vdd]
    append deck [bias_point $settings $code xilcm. $range]
    append deck ".options klu
.options method=trap
.tran 2p [format %.6e $stop] 0 2p
.control
run
let t_end = time\[length(time) - 1\]
echo \"t_end = \$&t_end\"
wrdata [dict get $settings dir]/$name.txt v(ref) v(ph0) v(div) i(vdd) i(vring) v(early) v(late) v(ph1) v(ph2) v(ph3) v(ph4)
echo bench_complete
.endc
.end
"
    return [list $deck $stop]
}

# a loop deck of run_deck_list, started again with the next operating point option or
# smaller step when it stops short
proc loop_spec {settings name text stop} {
    return [dict create name $name dir [dict get $settings dir] text $text stop $stop \
        options $::operating_point_options ladder [detector_ladder $settings $::loop_step_ladder] vdd [dict get $settings vdd]]
}

# the first reference edge of a run started in lock at a code: n4's free-running edge from
# the correction bench's run at the preset, moved to this code's frequency, less the rest
# lead at zero error and the code's resting offset
proc lock_start {settings correction lead frequencies preset code} {
    global start_after
    set rises [rising_edges [file join [file dirname $correction] correction_free.data] n4 [expr {[dict get $settings vdd] / 2.0}]]
    set scale [expr {double([dict get $frequencies $code]) / [dict get $frequencies $preset]}]
    set rest [python_measure nukilcm.loop rest_offset --correction $correction --scale $scale --target $::loop_target]
    foreach rise $rises {
        set edge [expr {$rise / $scale - $lead - $rest}]
        if {$edge >= $start_after} { return $edge }
    }
    fail "no free-running edge of n4 after [expr {$start_after * 1e9}] ns in the correction bench's run"
}

proc loop_bench {settings figures} {
    global loop_target loop_ratio rest_periods rest_window steps step_periods near_codes
    set dir [dict get $settings dir]
    set vdd [dict get $settings vdd]
    foreach key {range band code correction_job} {
        if {![dict exists $figures $key]} { fail "the model steps gave no $key" }
    }
    set range [dict get $figures range]
    set band [dict get $figures band]
    set code [dict get $figures code]

    # codes around the preset once the correction curve's deck has ended, as the tuning
    # runs take two processes, and the codes that the curve holds there
    set correction [finish_correction [dict get $figures correction_job]]
    set runs {}
    for {set near [expr {max(0, $code - $near_codes)}]} {$near <= min(63, $code + $near_codes)} {incr near} {
        lappend runs [list $range $band $near]
    }
    set near_log [tune_ring $settings loop_near $runs]
    set frequencies {}
    foreach line [split [read_text $near_log] \n] {
        if {[regexp "^tune $range $band (\\d+) (\\S+)" $line -> near frequency]} { dict set frequencies $near $frequency }
    }
    if {![regexp -line {^rest_lead_ps = (\S+)$} [read_text [file join [file dirname $correction] command.log]] -> lead]} {
        fail "the correction bench printed no rest_lead_ps"
    }
    set lead [expr {$lead * 1e-12}]
    set resting [figure_lines [python_measure nukilcm.loop resting $near_log --correction $correction \
        --range $range --band $band --code $code --target $loop_target]]
    foreach key {curve_high curve_low rest_nearest rest_nearest_error_pct preset_error_pct} {
        if {![dict exists $resting $key]} { fail "no $key for the resting-code runs" }
        puts "$key = [dict get $resting $key]"
    }
    set nearest [dict get $resting rest_nearest]

    # the step run from the held code nearest the target, with tracking, in the background
    set first [lock_start $settings $correction $lead $frequencies $code $nearest]
    set moves {}
    foreach step $steps {
        lassign $step name at size
        lappend moves [list $at $size]
    }
    lassign [loop_deck $settings step [loop_edges $first $step_periods $moves] [list $range $band $nearest] 1] text stop
    set step_spec [loop_spec $settings step $text $stop]
    set step_job [start_deck_job [list $step_spec]]
    set step_arguments {}
    foreach step $steps {
        lassign $step name at size
        lappend step_arguments --step $name:$dir/step.txt:$at:$size:$stop
    }

    # codes held, first those the curve holds, then the codes beyond them in turn until
    # the code above the span where tracking rests reads early and the code below it
    # reads late. Don't stop at the curve's codes, which at ss left out a code that rests
    # on transistors
    set codes {}
    for {set rest [dict get $resting curve_low]} {$rest <= [dict get $resting curve_high]} {incr rest} {
        lappend codes $rest
    }
    set rest_arguments {}
    set rest_specs {}
    while {[llength $codes]} {
        set specs {}
        foreach rest $codes {
            if {![dict exists $frequencies $rest]} {
                fail "code $rest lies beyond the codes measured around the preset, so its run cannot start in lock"
            }
            set start [lock_start $settings $correction $lead $frequencies $code $rest]
            lassign [loop_deck $settings rest_$rest [loop_edges $start $rest_periods] [list $range $band $rest] 0] text stop
            lappend specs [loop_spec $settings rest_$rest $text $stop]
            lappend rest_arguments --rest $rest:$dir/rest_$rest.txt:$stop
        }
        run_deck_list $specs
        lappend rest_specs {*}$specs
        set reads [python_measure nukilcm.loop rest_next --vdd $vdd --ratio $loop_ratio {*}$rest_arguments \
            --rest-window $rest_window]
        puts [string trim $reads]
        if {![regexp -line {^rest_next =((?: \d+)*)$} $reads -> codes]} { fail "no rest_next from the resting-code runs" }
    }
    finish_deck_job $step_job
    set specs [concat [list $step_spec] $rest_specs]

    puts [python_measure nukilcm.loop run --vdd $vdd --ratio $loop_ratio \
        {*}$step_arguments {*}$rest_arguments --rest-window $rest_window --offsets $dir/offsets.txt --correction $correction \
        --error [dict get $resting rest_nearest_error_pct] --near $near_log --range $range --band $band --preset $code \
        --target $loop_target]
    set curve correction/correction_steps.sp
    deck_line $dir power_mw step.sp
    deck_line $dir bw_err_pct [list step.sp $curve]
    deck_line $dir locked [concat [lmap spec $specs { string cat [dict get $spec name] .sp }] [decks_like $dir loop_near_?.sp] $curve]
}
