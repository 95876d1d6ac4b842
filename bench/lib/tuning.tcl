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
