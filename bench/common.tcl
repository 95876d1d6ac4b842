set root [file normalize [file join [file dirname [info script]] ..]]
source [file join [file dirname [info script]] text.tcl]

proc need_env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "$name is not set: run this bench through signoff sim or signoff run"
        exit 2
    }
    return $::env($name)
}

proc corner_settings {} {
    return [dict create \
        header [need_env SIGNOFF_HEADER] \
        netlist [need_env SIGNOFF_NETLIST] \
        dir [need_env SIGNOFF_DIR] \
        corner [need_env SIGNOFF_CORNER] \
        vdd [need_env SIGNOFF_VDD]]
}

proc deck_preamble {settings title} {
    set text "$title\n"
    append text ".include [dict get $settings header]\n"
    append text ".include [dict get $settings netlist]\n"
    append text ".include $::root/cells/ring.sp\n"
    return $text
}


# the top level at ratio 16 with injection on and every phase loaded, rst_n from the
# given source value
proc ilcm_top {reset} {
    return "vr0 r0 0 {vdd}
vr1 r1 0 0
vinject inj_en 0 {vdd}
vreset rst_n 0 $reset

Xilcm vdd vring 0 ref_pad inj_en rst_n r0 r1
+ band1 band2 band3 band4 band5 band6 band7 d0 d1 d2 d3 d4 d5 range0 range1
+ ref div early late ph0 ph1 ph2 ph3 ph4 ilcm
Cload0 ph0 0 8f
Cload1 ph1 0 8f
Cload2 ph2 0 8f
Cload3 ph3 0 8f
Cload4 ph4 0 8f
"
}

# rising crossings of half in one column of a wrdata file with vector names
proc rising_edges {data column half} {
    set lines [split [string trim [read_text $data]] \n]
    set index [lsearch -exact [lindex $lines 0] $column]
    if {$index < 0} { fail "no column $column in $data" }
    set rises {}
    set previous ""
    foreach line [lrange $lines 1 end] {
        set time [lindex $line 0]
        set value [lindex $line $index]
        if {$previous ne ""} {
            lassign $previous t0 v0
            if {$v0 < $half && $value >= $half} {
                lappend rises [expr {$t0 + ($half - $v0) * ($time - $t0) / ($value - $v0)}]
            }
        }
        set previous [list $time $value]
    }
    return $rises
}

# reference at the pad, rail to rail, each edge 50 ps long and centred on its time, high
# for half of the 4 ns period
proc reference_pwl {vdd edges {period 4e-9} {edge_time 50e-12}} {
    set points "0 0"
    foreach edge $edges {
        set rise [expr {$edge - $edge_time / 2}]
        set fall [expr {$rise + $period / 2}]
        append points " [format %.6e $rise] 0 [format %.6e [expr {$rise + $edge_time}]] $vdd"
        append points " [format %.6e $fall] $vdd [format %.6e [expr {$fall + $edge_time}]] 0"
    }
    return $points
}

# .ic lines that hold the whole ilcm's operating point: the ring mid-swing, the divider at
# its reset state with half low, and ref low. The held ring stops the divider's clock and
# leaves half and the five bits with no DC path, and at ff the whole ilcm solves only
# with these held
proc ilcm_holds {vdd} {
    set text ".ic v(xilcm.n0)=0 v(xilcm.n1)=$vdd v(xilcm.n2)=0 v(xilcm.n3)=$vdd v(xilcm.n4)=0\n"
    append text ".ic v(xilcm.xdivider.half)=0 v(xilcm.xdivider.bit1)=$vdd v(xilcm.xdivider.bit2)=0\n"
    append text ".ic v(xilcm.xdivider.bit3)=$vdd v(xilcm.xdivider.bit4)=0 v(xilcm.xdivider.bit5)=$vdd\n"
    append text ".ic v(ref)=0\n"
    return $text
}

# operating point options of a whole-ilcm transient, tried in turn: the plain operating
# point with the deck's holds, noopiter, gminsteps=50 and rshunt=1e12 on the .options
# line, and last uic with the supplies preset. rshunt ties the pulse generator replica's
# band-switch nodes, which float with their switches off and left the matrix singular
# in the step runs at ff, through 1 Tohm each (under 1 pA at the supply)
set operating_point_options {"" noopiter gminsteps=50 rshunt=1e12 uic}

# a deck's text with one operating point option and one largest time step. The deck has
# a line '.options method=trap' and a line '.tran STEP STOP 0 STEP'
proc operating_point_variant {deck option step vdd} {
    set text $deck
    if {$option eq "uic"} {
        regsub -line {^(\.tran \S+ \S+ 0 \S+)$} $text "\\1 uic\n.ic v(vdd)=$vdd v(vring)=$vdd" text
    } elseif {$option ne ""} {
        set text [string map [list ".options method=trap\n" ".options method=trap $option\n"] $text]
    }
    regsub -line {^\.tran \S+ (\S+) 0 \S+} $text ".tran $step \\1 0 $step" text
    return $text
}

# the next option and step after a run that did not reach its stop time: a smaller step
# for a transient that stopped with timestep too small after its first nanosecond, else
# the next of options from the first step. Empty when every attempt is spent
proc next_attempt {log option step ladder options} {
    set body [read_text $log]
    if {[regexp {imestep too small; time = ([^,\s]+)} $body -> when] && [string is double -strict $when]
        && $when >= 1e-9} {
        set next [lsearch -exact $ladder $step]
        if {$next >= 0 && $next + 1 < [llength $ladder]} {
            return [list $option [lindex $ladder [expr {$next + 1}]]]
        }
    }
    set next [lsearch -exact $options $option]
    if {$next < 0 || $next + 1 >= [llength $options]} { return "" }
    return [list [lindex $options [expr {$next + 1}]] [lindex $ladder 0]]
}

# 1 when a log echoes 't_end = T' with T at the stop time and the end marker
proc reached_stop {log stop} {
    set body [read_text $log]
    return [expr {[regexp {t_end = (\S+)} $body -> t_end] && [string is double -strict $t_end]
        && $t_end >= $stop * (1 - 1e-4) && [string match "*bench_complete*" $body]}]
}

# first line of a log that reports a failed analysis, or empty
proc failure_line {text} {
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error} $line] || [string match "*doAnalyses*" $line] || [string match "*timestep too small*" $line]} {
            return $line
        }
    }
    return ""
}

# every deck echoes a marker at the end of its control script. ngspice can stop a
# transient early and still exit 0 and reach the marker, so each bench also checks
# its measures or the transient's end time
proc run_ngspice {dir deck} {
    set log [file join $dir [file rootname $deck].log]
    if {[catch {exec ngspice -b [file join $dir $deck] >& $log} message]} {
        puts stderr "ngspice failed on $deck: $message"
        exit 1
    }
    set text [read_text $log]
    if {![string match "*bench_complete*" $text]} {
        puts stderr "ngspice did not finish $deck, see $log"
        exit 1
    }
    set failure [failure_line $text]
    if {$failure ne ""} {
        puts stderr "ngspice reported a failure in $deck: $failure"
        exit 1
    }
    return $log
}

# a deck of operating points, with a line '.options method=trap', run again with each
# operating point option but uic while one of its analyses fails. The bias deck's second
# point, one code away, failed its plain operating point on a copy with a smaller injector
proc run_ngspice_options {dir deck} {
    set path [file join $dir $deck]
    set text [read_text $path]
    set log [file join $dir [file rootname $deck].log]
    foreach option [lsearch -all -inline -not -exact $::operating_point_options uic] {
        set body [string map [list ".options method=trap\n" ".options method=trap $option\n"] $text]
        if {$option ne "" && $body eq $text} { fail "$deck has no '.options method=trap' line" }
        write_text $path $body
        if {[catch {exec ngspice -b $path >& $log} failure]} {
            set failure "ngspice: $failure"
        } else {
            set output [read_text $log]
            set failure [failure_line $output]
            if {$failure eq "" && ![string match "*bench_complete*" $output]} { set failure "no bench_complete" }
        }
        if {$failure eq ""} {
            if {$option ne ""} { puts "[file rootname $deck]: operating point with options '$option'" }
            return $log
        }
        set failed [file join $dir "[file rootname $deck]_[string map {= {}} $option].log"]
        file rename -force $log $failed
        puts stderr "$deck: failed with options '$option' ($failure), see $failed"
    }
    fail "$deck: every operating point option failed"
}

# exit status and output of a model module. A crash, or an exit status not in accepted,
# ends the bench with exit 1
proc python_status {accepted module args} {
    set status 0
    if {[catch {exec -ignorestderr env PYTHONPATH=[file join $::root model] python3 -m $module {*}$args} output]} {
        if {[lindex $::errorCode 0] ne "CHILDSTATUS" || [lindex $::errorCode 2] ni $accepted} {
            puts stderr $output
            exit 1
        }
        set status [lindex $::errorCode 2]
    }
    return [list $status $output]
}

proc python_measure {module args} {
    return [lindex [python_status {} $module {*}$args] 1]
}

proc level {bit} {
    return [expr {$bit ? "{vdd}" : "0"}]
}

# thermometer lines of a 3-bit band, line k high for band k and above
proc band_sources {band {prefix vband}} {
    set text ""
    for {set k 1} {$k <= 7} {incr k} {
        append text "$prefix$k band$k 0 [level [expr {$band >= $k}]]\n"
    }
    return $text
}

proc range_sources {range {prefix vrange} {node range}} {
    set text ""
    for {set bit 0} {$bit < 2} {incr bit} {
        append text "$prefix$bit $node$bit 0 [level [expr {($range >> $bit) & 1}]]\n"
    }
    return $text
}

proc code_sources {code {prefix vcode} {node d}} {
    set text ""
    for {set bit 0} {$bit < 6} {incr bit} {
        append text "$prefix$bit $node$bit 0 [level [expr {($code >> $bit) & 1}]]\n"
    }
    return $text
}

# free-running frequency of the ring with its bias, dac and every buffer. A run is
# {range band code} or {range band code supply}, supply scaling the ring supply. The runs
# are split over two decks that run side by side, and the log name.log holds the lines
# 'tune_corner CORNER', 'tune RANGE BAND CODE FREQUENCY', 'starve RANGE BAND CODE
# CURRENT' (the vsn diode's mean current) and 'power RANGE BAND CODE WATTS' (the ring
# supply's, which feeds the ring, bias and dac) for runs at the nominal supply, and
# 'supply RANGE BAND CODE SUPPLY FREQUENCY' for the others
proc tune_ring {settings name runs} {
    set dir [dict get $settings dir]
    set half [expr {([llength $runs] + 1) / 2}]
    set decks {}
    foreach part {a b} chunk [list [lrange $runs 0 [expr {$half - 1}]] [lrange $runs $half end]] {
        if {[llength $chunk] == 0} { continue }
        write_text [file join $dir ${name}_$part.sp] [tune_deck $settings $chunk]
        lappend decks ${name}_$part.sp
    }
    set logs [run_parallel $dir $decks 0]
    set text "tune_corner [dict get $settings corner]\n"
    set count 0
    foreach log $logs {
        foreach line [split [read_text $log] \n] {
            if {[regexp {^(tune|starve|power|supply) } $line]} { append text $line\n }
            if {[regexp {^(tune|supply) } $line]} { incr count }
        }
    }
    if {$count != [llength $runs]} {
        puts stderr "$name: $count frequencies for [llength $runs] runs"
        exit 1
    }
    set log [file join $dir $name.log]
    write_text $log $text
    return $log
}

# supplies and the range, band and code lines as parameters of a deck
proc setting_sources {} {
    set text ".param range=1 band=3 code=32 supply=1\n"
    append text "vdd vdd 0 {vdd}\nvring vring 0 {vdd * supply}\n"
    for {set bit 0} {$bit < 2} {incr bit} {
        append text "vrange$bit range$bit 0 {(floor(range / [expr {1 << $bit}]) - 2 * floor(range / [expr {2 << $bit}])) * vdd}\n"
    }
    for {set k 1} {$k <= 7} {incr k} {
        append text "vband$k band$k 0 {band >= $k ? vdd : 0}\n"
    }
    for {set bit 0} {$bit < 6} {incr bit} {
        set weight [expr {1 << $bit}]
        append text "vcode$bit d$bit 0 {(floor(code / $weight) - 2 * floor(code / [expr {2 * $weight}])) * vdd}\n"
    }
    append text "Xbias vring 0 vbn bias\nXidac vring 0 vbn range0 range1 d0 d1 d2 d3 d4 d5 vsn vsp idac\n"
    return $text
}

# a transient of a tuning run and its period measures, tried again with other operating
# point options when it fails. With the ring preset and the bias loops, the plain newton
# step lands on a false operating point in some settings at ss, and each of the two other
# options fails at some corner of its own. A run that fails all three leaves a frequency
# of -6, which the tuning log's reader rejects
proc tune_attempts {half} {
    set text ""
    set attempt {
let first = 0
let last = -1
tran 3p 4.5n 0 3p
meas tran first when v(ph0)=HALF rise=2
meas tran last when v(ph0)=HALF rise=8
}
    append text [string map [list HALF $half] $attempt]
    foreach option {noopiter gminsteps=50} {
        append text "if last <= first
echo retry with $option
option $option
"
        append text [string map [list HALF $half] $attempt]
    }
    append text "end
end
"
    return $text
}

proc tune_deck {settings runs} {
    set deck [deck_preamble $settings "ring tuning at [dict get $settings corner]"]
    append deck [setting_sources]
    append deck {
Xring vring 0 vsn vsp band1 band2 band3 band4 band5 band6 band7 n0 n1 n2 n3 n4 ring
Xinjector 0 vsn 0 n0 injector
Xout0 vdd 0 n0 ph0 phasebuf
Xout1 vdd 0 n2 ph1 phasebuf
Xout2 vdd 0 n4 ph2 phasebuf
Xout3 vdd 0 n1 ph3 phasebuf
Xout4 vdd 0 n3 ph4 phasebuf
Xtap2 vdd 0 n2 tap2 outbuf
Xtap4 vdd 0 n4 tap4 outbuf

* phase loads, and routes as in the top level
Cload0 ph0 0 8f
Cload1 ph1 0 8f
Cload2 ph2 0 8f
Cload3 ph3 0 8f
Cload4 ph4 0 8f
Cwtap2 tap2 0 {2f*wire}
Cwtap4 tap4 0 {2f*wire}
Cwvbn vbn 0 {1f*wire}
Cwvsn vsn 0 {1f*wire}
Cwvsp vsp 0 {1f*wire}
Cwn0 n0 0 {1f*wire}
Cwn1 n1 0 {1f*wire}
Cwn2 n2 0 {1f*wire}
Cwn3 n3 0 {1f*wire}
Cwn4 n4 0 {1f*wire}

* start the ring mid-swing rather than from a bias ramp
.ic v(n0)=0 v(n1)={vdd * supply} v(n2)=0 v(n3)={vdd * supply} v(n4)=0
.save v(ph0) @n.xidac.nvsndiode[ids] i(vring)
.options method=trap
.control
}
    set half [expr {[dict get $settings vdd] / 2.0}]
    foreach run $runs {
        lassign $run range band code supply
        if {$supply eq ""} { set supply 1 }
        append deck "alterparam range=$range\nalterparam band=$band\nalterparam code=$code\nalterparam supply=$supply\n"
        append deck "reset\n"
        append deck [tune_attempts $half]
        append deck "meas tran current avg @n.xidac.nvsndiode\[ids\] from=1n to=4.5n\n"
        append deck "meas tran drawn avg i(vring) from=1n to=4.5n\nlet power = -drawn * [dict get $settings vdd] * $supply\n"
        append deck "let frequency = 6 / (last - first)\n"
        if {$supply == 1} {
            append deck "echo tune $range $band $code \$&frequency\n"
            append deck "echo starve $range $band $code \$&current\n"
            append deck "echo power $range $band $code \$&power\n"
        } else {
            append deck "echo supply $range $band $code $supply \$&frequency\n"
        }
    }
    append deck "echo bench_complete\n.endc\n.end\n"
    return $deck
}

# decks of one bench side by side, at most two ngspice processes of one thread at once,
# with the checks of run_ngspice on each log. With strict 0 only the end marker is
# checked, for decks that retry a failed analysis and check their own measures
proc run_parallel {dir decks {strict 1} {width 2}} {
    set logs {}
    foreach deck $decks {
        lappend logs [file join $dir [file rootname $deck].log]
    }
    set failed {}
    for {set first 0} {$first < [llength $decks]} {incr first $width} {
        set last [expr {$first + $width - 1}]
        set channels {}
        foreach deck [lrange $decks $first $last] log [lrange $logs $first $last] {
            lappend channels $deck [open "|ngspice -b [file join $dir $deck] >& $log" w]
        }
        foreach {deck channel} $channels {
            if {[catch {close $channel} message]} { lappend failed "$deck: $message" }
        }
    }
    if {[llength $failed]} {
        puts stderr "ngspice failed on [join $failed {, }]"
        exit 1
    }
    foreach deck $decks log $logs {
        check_log $deck $log $strict
    }
    return $logs
}

proc check_log {deck log {strict 1}} {
    set text [read_text $log]
    if {![string match "*bench_complete*" $text]} {
        puts stderr "ngspice did not finish $deck, see $log"
        exit 1
    }
    if {!$strict} { return }
    set failure [failure_line $text]
    if {$failure ne ""} {
        puts stderr "ngspice reported a failure in $deck: $failure"
        exit 1
    }
}

# range, band and code nearest a target frequency in Hz, from this corner's own runs, as
# a dict with keys range band code frequency. The range is the one whose coverage has its
# middle nearest the target, the band the nearest at code 32, and the code the nearest of
# seven measured around a straight line between codes 0 and 63
proc preset_codes {settings target {name preset}} {
    set runs {}
    for {set range 0} {$range < 4} {incr range} {
        lappend runs [list $range 0 0] [list $range 7 63]
    }
    set range [python_measure nukilcm.tuning range [tune_ring $settings ${name}_range $runs] $target]
    set runs {}
    foreach band {0 1 2 3 4 5 6 7} {
        lappend runs [list $range $band 32]
    }
    set band [python_measure nukilcm.tuning band [tune_ring $settings ${name}_band $runs] $range $target]
    set log [tune_ring $settings ${name}_span [list [list $range $band 0] [list $range $band 63]]]
    set estimate [python_measure nukilcm.tuning code $log $range $band $target]
    set runs {}
    for {set code [expr {max(0, $estimate - 3)}]} {$code <= min(63, $estimate + 3)} {incr code} {
        lappend runs [list $range $band $code]
    }
    lassign [python_measure nukilcm.tuning nearest [tune_ring $settings ${name}_near $runs] $range $band $target] code frequency
    return [dict create range $range band $band code $code frequency $frequency]
}

# operating point of the bias and dac at one code and range, as .ic lines for the loop deck,
# whose own operating point does not converge with the dynamic divider in it
proc bias_point {settings code prefix {range 1}} {
    set dir [dict get $settings dir]
    set deck "bias point at [dict get $settings corner]\n"
    append deck ".include [dict get $settings header]\n"
    append deck ".include [dict get $settings netlist]\n"
    append deck "vring vring 0 {vdd}\n"
    append deck [range_sources $range]
    append deck [code_sources $code]
    append deck "Xbias vring 0 vbn bias\nXidac vring 0 vbn range0 range1 d0 d1 d2 d3 d4 d5 vsn vsp idac\n"
    append deck ".control\nop\nprint all > $dir/bias_point.txt\necho bench_complete\n.endc\n.end\n"
    write_text [file join $dir bias_point.sp] $deck
    run_ngspice $dir bias_point.sp
    set text ""
    foreach line [split [read_text [file join $dir bias_point.txt]] \n] {
        if {[regexp {^\s*(x(?:bias|idac)\.\S+|vbn|vsn|vsp)\s*=\s*(\S+)} $line -> node value]} {
            append text ".ic v($prefix$node)=$value\n"
        }
    }
    if {![string match "*vsn)*" $text] || ![string match "*vsp)*" $text] || ![string match "*vbn)*" $text]} {
        puts stderr "bias point lacks vbn, vsn or vsp, see $dir/bias_point.txt"
        exit 1
    }
    return $text
}
