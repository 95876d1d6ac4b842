source [file join [file dirname [info script]] lib common.tcl]

set settings [corner_settings]
set dir [dict get $settings dir]
set vdd [dict get $settings vdd]

set target 4.0e9
set ratio 16
set reference_period 4e-9
set tone 20e6
set amplitude 1e-3
# largest time steps, tried in turn on a deck that stops short, as in the loop bench
set step_ladder {2p 1.5p 1p}

# locked run: settling from the preset, a quiet window, the tone switched on at its zero
# crossing, settling again, and two periods of the tone. Injection takes about 0.35 of the
# phase error each period, so 14 periods bring a start half a ring period off to within
# 0.2 ps, and 6 periods leave 5 % of the tone's start
set first_edge 0.5e-9
set settle_periods 14
set quiet_periods 8
set tone_settle_periods 6
set window_length [expr {2 / $tone}]
# largest deviation in the quiet window, past which the run has not settled
set quiet_limit 1e-12
# free-running run, whose ring needs only its first few nanoseconds from the operating point
set free_tone_start 1e-9
set free_start 6e-9

# the top level with its loads, the divider held in reset, codes from sources, the tone on
# the ring supply from tone_start, and the reference and injection as given
proc dj_deck {settings name preset bias points inject tone_start stop} {
    global root tone amplitude
    set vdd [dict get $settings vdd]
    set deck [deck_preamble $settings "supply tone on the ring, $name, at [dict get $settings corner]"]
    append deck ".include $root/cells/ilcm.sp\n"
    append deck "vdd vdd 0 {vdd}\n"
    append deck "vring vring 0 sin({vdd} $amplitude $tone [format %.6e $tone_start])\n"
    append deck "vsource source 0 pwl($points)\nRsource source ref_pad 100\n"
    append deck [band_sources [dict get $preset band]]
    append deck [range_sources [dict get $preset range]]
    append deck [code_sources [dict get $preset code]]
    set top [ilcm_top 0]
    if {$inject} {
        append deck "\n* ratio 16, injection on, divider in reset\n"
    } else {
        append deck "\n* ratio 16, injection off, divider in reset\n"
        set top [string map {"vinject inj_en 0 {vdd}" "vinject inj_en 0 0"} $top]
    }
    append deck $top
    append deck "\n* operating point with the ring mid-swing, the divider at its reset state and the\n"
    append deck "* bias and dac at their own operating point\n"
    append deck [ilcm_holds $vdd]
    append deck $bias
    append deck ".save v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(vring)
.options klu
.options method=trap
.tran 2p [format %.6e $stop] 0 2p
.control
option numdgt=9
run
let t_end = time\[length(time) - 1\]
echo \"t_end = \$&t_end\"
wrdata [dict get $settings dir]/$name.txt v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(vring)
echo bench_complete
.endc
.end
"
    return $deck
}

# decks side by side, one ngspice process of one thread each. A deck that stops short
# runs again with the next operating point option or smaller step
proc run_dj_decks {settings specs} {
    global step_ladder
    set dir [dict get $settings dir]
    set vdd [dict get $settings vdd]
    set pending {}
    foreach spec $specs {
        lappend pending [list $spec [list [lindex $::operating_point_options 0] [lindex $step_ladder 0]]]
    }
    while {[llength $pending]} {
        set channels {}
        foreach item $pending {
            lassign $item spec attempt
            lassign $spec name text stop
            lassign $attempt option step
            write_text [file join $dir $name.sp] [operating_point_variant $text $option $step $vdd]
            set log [file join $dir $name.log]
            lappend channels [open "|[ngspice_command [file join $dir $name.sp]] >& $log" w]
        }
        set next {}
        foreach item $pending channel $channels {
            lassign $item spec attempt
            lassign $spec name text stop
            lassign $attempt option step
            catch {close $channel}
            set log [file join $dir $name.log]
            if {[reached_stop $log $stop]} {
                check_log $name.sp $log
                puts "${name}_step_ps = [string map {p {}} $step]"
                if {$option ne ""} { puts "$name: operating point with options '$option'" }
                continue
            }
            set failed [file join $dir ${name}_[string map {= {}} $option]_$step.log]
            file rename -force $log $failed
            puts stderr "$name: no transient to the stop time with options '$option' and $step steps, see $failed"
            set attempt [next_attempt $failed $option $step $step_ladder $::operating_point_options]
            if {$attempt eq ""} { fail "$name: every operating point option and step failed" }
            lappend next [list $spec $attempt]
        }
        set pending $next
    }
}

set preset [preset_codes $settings $target]
foreach key {range band code} {
    puts "$key = [dict get $preset $key]"
}
puts "frequency_ghz = [format %.6f [expr {[dict get $preset frequency] / 1e9}]]"
set bias [bias_point $settings [dict get $preset code] xilcm. [dict get $preset range]]

set quiet_start [expr {$first_edge + $settle_periods * $reference_period}]
set tone_start [expr {$quiet_start + $quiet_periods * $reference_period}]
set window_start [expr {$tone_start + $tone_settle_periods * $reference_period}]
set window_stop [expr {$window_start + $window_length}]
set locked_stop [expr {$window_stop + 0.5e-9}]
set edges {}
for {set k 0} {$first_edge + $k * $reference_period < $locked_stop} {incr k} {
    lappend edges [expr {$first_edge + $k * $reference_period}]
}
set specs [list [list locked [dj_deck $settings locked $preset $bias [reference_pwl $vdd $edges] 1 $tone_start $locked_stop] $locked_stop]]

# the reference held low and injection off
set free_stop [expr {$free_start + $window_length}]
set free_end [expr {$free_stop + 0.5e-9}]
lappend specs [list free [dj_deck $settings free $preset $bias "0 0" 0 $free_tone_start $free_end] $free_end]

run_dj_decks $settings $specs

puts [string trim [python_measure nukilcm.dj locked $dir/locked.txt --vdd $vdd \
    --reference-period $reference_period --ratio $ratio --tone $tone --amplitude $amplitude \
    --tone-start $tone_start --quiet $quiet_start $tone_start --window $window_start $window_stop \
    --quiet-limit $quiet_limit]]
puts [string trim [python_measure nukilcm.dj free $dir/free.txt --vdd $vdd \
    --reference-period $reference_period --ratio $ratio --tone $tone --amplitude $amplitude \
    --tone-start $free_tone_start --window $free_start $free_stop]]
cpu_report $dir
