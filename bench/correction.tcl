# correction curve of the injection on transistors, from a reference phase step of each sign
# in one deck, sourced after bench/lib/common.tcl

set correction_ratio 16
set correction_max_step 2p
set correction_step_ladder {2p 1.5p 1p}
# periods before the steps, after the late step and after the early step, and the step in
# ring periods. A late step of 0.32 ring periods threw the ring onto the next cycle at tt with
# the bias and dac in place, since the late correction falls to zero near 85 ps. At a beta
# near 0.34 a step of 0.25 ring periods comes within 10 ps of rest in seven periods. The
# model's step response reads the curve within 20 ps of zero, so each side keeps its
# points down to about 10 ps, and the period before the step adds one more on the start's
# side
set correction_settle 2
set correction_late_periods 7
set correction_early_periods 7
set correction_step 0.25
# smaller steps in turn for a ring that slips past the late side's end. At ff with the
# bias and dac filters the late step of 0.25 ring periods slipped a cycle three periods on
set correction_step_retries {0.2 0.15}
# n4's rising edge at rest, after the reference edge at the pad, at tt
set correction_rest_lead 185e-12
# free-running edges before the first reference edge, for the ring period. From the solved
# operating point the ring slows by 0.3 % over the first nanosecond and by 0.03 % more up
# to 3 ns at tt, so the period is taken from 4 ns on
set correction_free_from 4e-9
set correction_first_after 6e-9
# take the period late in a deck that needs uic. The start under uic kicks vbn by 0.8 mV at
# ff, and its filter lets the ring slow by 0.5 % over the next 50 ns (248.5 ps at 16 ns,
# 249.4 at 30, 249.75 at 50, 249.82 at 79). A period taken at 16 ns left the reference 0.5 %
# fast during the late step, past the late side's hold, and slipped a cycle at every step size
set correction_uic_free_from 56e-9
set correction_uic_first_after 60e-9

# the ilcm without the divider, with codes and range from sources and injection on. The
# curve's figures don't need the divider, so only its input devices stay on tap2 with the
# route
proc correction_deck {settings preset bias title points stop vectors data} {
    set vdd [dict get $settings vdd]
    set keep {}
    foreach line [lrange [subckt_lines $settings ilcm] 1 end-1] {
        set instance [lindex [words $line] 0]
        if {[string match -nocase x* $instance] && $instance ne "Xdivider"} { lappend keep $instance }
    }
    lassign [top_level_part $settings correction_top $keep {Xdivider clk divider} {}] subckt ports
    set deck [deck_preamble $settings $title]
    append deck "$subckt.ends\n\n"
    append deck "vdd vdd 0 {vdd}\nvring vring 0 {vdd}\n"
    append deck "vsource source 0 pwl($points)\nRsource source ref_pad 100\n"
    append deck [preset_sources [dict get $preset range] [dict get $preset band] [dict get $preset code]]
    append deck "\n* injection on, no logic\n"
    append deck [ilcm_part correction_top $ports]
    append deck "\n* operating point solved with the ring held mid-swing and the bias and dac at\n"
    append deck "* their own operating point, not under uic, which leaves the devices' internal nodes\n"
    append deck "* and the filter on vsp, returned to the ring supply, far from it\n"
    append deck [ilcm_holds $vdd 0]
    append deck $bias
    append deck ".save v(ref) v(early) v(late) v(xilcm.n4) v(xilcm.tap4) v(xilcm.sclk_e) v(xilcm.sclk_l)\n"
    # KLU, a fifth cheaper than the default solver on the whole ilcm
    append deck ".options klu\n"
    append deck ".options method=trap\n"
    append deck ".tran $::correction_max_step [format %.6e $stop] 0 $::correction_max_step\n"
    append deck ".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=9\nrun\n"
    append deck "let t_end = time\[length(time) - 1\]\necho \"t_end = \$&t_end\"\n"
    foreach name {n4 tap4 sclk_e sclk_l} {
        append deck "let $name = v(xilcm.$name)\n"
    }
    append deck "wrdata $data $vectors\necho bench_complete\n.endc\n.end\n"
    return $deck
}

# a deck run with the operating point options in turn (ilcm_holds). At ff the plain step
# lands on a false operating point at some presets, and noopiter solves those. A run that
# stops with timestep too small after its first nanosecond is run again with the loop
# bench's smaller steps first, since at ff the detector's late clock edge stopped 2 ps
# steps. Returns the option and the step of the attempt that reached the stop time
proc correction_run {dir name deck stop vdd {options ""} {ladder ""}} {
    if {$options eq ""} { set options $::operating_point_options }
    if {$ladder eq ""} { set ladder $::correction_step_ladder }
    set spec [dict create name $name dir $dir text $deck stop $stop options $options ladder $ladder vdd $vdd checks stop]
    set result [lindex [run_deck_list [list $spec]] 0]
    return [list [dict get $result option] [dict get $result step]]
}

# path of the correction JSON of the shared contract, written into the settings' folder
proc correction_curve {settings preset} {
    set dir [dict get $settings dir]
    set vdd [dict get $settings vdd]
    set corner [dict get $settings corner]
    set ring_period [expr {1.0 / [dict get $preset frequency]}]
    set half [expr {$vdd / 2.0}]
    set bias [bias_point $settings [dict get $preset code] xilcm. [dict get $preset range]]

    # free-running ring up to the first reference edge, to place that edge near the rest phase
    set free_from $::correction_free_from
    set first_after $::correction_first_after
    set data [file join $dir correction_free.data]
    set options $::operating_point_options
    while 1 {
        set stop [expr {$first_after + $ring_period + $::correction_rest_lead}]
        lassign [correction_run $dir correction_free \
            [correction_deck $settings $preset $bias "free-running ring at $corner" "0 0" $stop n4 $data] $stop $vdd $options] option
        if {$option ne "uic" || $free_from == $::correction_uic_free_from} { break }
        set free_from $::correction_uic_free_from
        set first_after $::correction_uic_first_after
        set options uic
    }
    set options [lrange $options [lsearch -exact $options $option] end]
    set rises [rising_edges $data n4 $half]
    set first ""
    foreach rise $rises {
        if {$rise - $::correction_rest_lead >= $first_after} {
            set first [expr {$rise - $::correction_rest_lead}]
            break
        }
    }
    if {$first eq ""} { fail "no free-running edge of n4 after [expr {$first_after * 1e9}] ns in $data" }

    # reference at 16 times the ring's own free-running period, so that the curve is taken
    # at zero error. The ring in the ilcm runs about 0.1 % from the tuning decks' figure
    set inside {}
    foreach rise $rises {
        if {$rise >= $free_from} { lappend inside $rise }
    }
    if {[llength $inside] < 5} { fail "only [llength $inside] free-running edges of n4 after [expr {$free_from * 1e9}] ns in $data" }
    set ring_period [expr {([lindex $inside end] - [lindex $inside 0]) / ([llength $inside] - 1)}]
    set reference [expr {$::correction_ratio * $ring_period}]

    # the reference moves early by the step, so the ring lags it, and returns once the ring
    # has settled, so the ring leads it by the step
    set late_from $::correction_settle
    set early_from [expr {$late_from + $::correction_late_periods}]
    set count [expr {$early_from + $::correction_early_periods + 1}]
    set stop [expr {$first + ($count - 1) * $reference + 0.5e-9}]
    set data [file join $dir correction_steps.data]
    set output [file join $dir correction.json]
    # a retry starts from the option and step that reached the stop time. Under uic the
    # steps deck starts at 1.5 ps, as at ff every 2 ps steps deck stopped at the first late
    # clock edge after 60 ns of free-running ring. The reference's corners stay on the 2 ps
    # grid at every step
    set ladder [detector_ladder $settings $::correction_step_ladder]
    if {$option eq "uic" && [lindex $ladder 0] eq "2p"} { set ladder [lrange $ladder 1 end] }
    foreach share [concat $::correction_step $::correction_step_retries] {
        set step [expr {$share * $ring_period}]
        set edges {}
        for {set k 0} {$k < $count} {incr k} {
            set edge [expr {$first + $k * $reference}]
            if {$k >= $late_from && $k < $early_from} { set edge [expr {$edge - $step}] }
            lappend edges $edge
        }
        set title "ring [format %.1f [expr {$step * 1e12}]] ps late then early at $corner"
        lassign [correction_run $dir correction_steps \
            [correction_deck $settings $preset $bias $title [reference_pwl $vdd $edges 4e-9 50e-12 [step_seconds $::correction_max_step]] $stop "ref n4 tap4 sclk_e sclk_l early late" $data] \
            $stop $vdd $options $ladder] option used
        set options [lrange $options [lsearch -exact $options $option] end]
        set ladder [lrange $ladder [lsearch -exact $ladder $used] end]
        # the measurement says why it failed on stderr, which the retry reads
        set status [catch {exec env PYTHONPATH=[file join $::root model] python3 -m nukilcm.correction \
            $data --vdd $vdd --ratio $::correction_ratio --corner $corner --free-from $free_from --output $output 2>@1} measured]
        if {!$status} { break }
        puts stderr $measured
        if {![string match "*a cycle slipped*" $measured] || $share == [lindex $::correction_step_retries end]} {
            fail "correction curve: $measured"
        }
    }
    puts "correction_step_share = $share"
    puts [string trim $measured]

    # n4's rising edge after the reference edge at the pad at zero error, for the loop
    # bench's runs that start in lock: the curve's rest after the reference node's edge
    # plus the reference buffer's delay from the pad. The periods before the step hold the
    # start's settling, so they do not give the rest
    if {![regexp -line {^rest_after_reference_ps = (\S+)$} $measured -> after] || ![string is double -strict $after]} {
        fail "the correction curve printed no rest_after_reference_ps"
    }
    set rises [rising_edges $data ref $half]
    set delays {}
    foreach edge $edges {
        foreach rise $rises {
            if {$rise > $edge - 0.5 * $ring_period} { lappend delays [expr {$rise - $edge}]; break }
        }
    }
    if {[llength $delays] != [llength $edges]} { fail "no reference buffer edge after every reference edge in $data" }
    set delay [lindex [lsort -real $delays] [expr {[llength $delays] / 2}]]
    set lead [expr {fmod($delay + $after * 1e-12, $ring_period)}]
    if {$lead <= 0} { set lead [expr {$lead + $ring_period}] }
    puts "reference_delay_ps = [format %.3f [expr {$delay * 1e12}]]"
    puts "rest_lead_ps = [format %.3f [expr {$lead * 1e12}]]"
    return $output
}

# run as a bench: tclsh bench/correction.tcl ?CORNER RANGE BAND CODE ...?
# Each quadruple fixes the preset at its corner, and a corner left out takes preset_codes
# for 4.0 GHz as the model bench does
if {[file normalize [info script]] eq [file normalize $::argv0]} {
    source [file join [file dirname [info script]] lib common.tcl]
    if {[llength $argv] % 4} { fail "usage: tclsh bench/correction.tcl ?CORNER RANGE BAND CODE ...?" }
    set settings [corner_settings]
    set corner [dict get $settings corner]
    set preset ""
    foreach {name range band code} $argv {
        foreach value [list $range $band $code] {
            if {![string is integer -strict $value]} { fail "preset $name $range $band $code is not three integers" }
        }
        if {$name eq $corner} {
            # the frequency only guesses the ring period, the free-running run measures it
            set preset [dict create range $range band $band code $code frequency 4.0e9]
        }
    }
    # the model bench passes its preset and prints it itself
    if {$preset eq ""} {
        set preset [preset_codes $settings 4.0e9]
        foreach key {range band code} { puts "preset_$key = [dict get $preset $key]" }
    }
    correction_curve $settings $preset
}
