# free-running frequency of the ring with its bias, dac and every buffer. A run is
# {range band code} or {range band code supply}, supply scaling the ring supply. The runs
# are split over two decks that run side by side, and the log name.log holds the lines
# 'tune_corner CORNER', 'tune RANGE BAND CODE FREQUENCY', 'starve RANGE BAND CODE
# CURRENT' (the vsn diode's mean current) and 'power RANGE BAND CODE WATTS' (the ring
# supply's, which feeds the ring, bias and dac) for runs at the nominal supply, and
# 'supply RANGE BAND CODE SUPPLY FREQUENCY' for the others. periods, if given, replaces
# first_periods for the first setting of each transient
proc tune_ring {settings name runs {periods ""}} {
    global first_periods stepped_periods
    if {$periods eq ""} { set periods $first_periods }
    set dir [dict get $settings dir]
    # whole groups of one range, code and supply to the deck with less to run
    set groups {}
    foreach run $runs {
        lassign $run range band code supply
        if {$supply eq ""} { set supply 1 }
        dict lappend groups [list $range $code $supply] $run
    }
    set chunks {{} {}}
    set loads {0 0}
    dict for {key group} $groups {
        set part [expr {[lindex $loads 1] < [lindex $loads 0]}]
        lset chunks $part [concat [lindex $chunks $part] $group]
        lset loads $part [expr {[lindex $loads $part] + $periods + 2 + ([llength $group] - 1) * ($stepped_periods + 2)}]
    }
    set decks {}
    foreach part {a b} chunk $chunks {
        if {[llength $chunk] == 0} { continue }
        write_text [file join $dir ${name}_$part.sp] [tune_deck $settings $chunk $periods]
        lappend decks ${name}_$part.sp
    }
    # ngspice exits non-zero when a deck's last transient failed, which that group's -1
    # lines show, so the decks are held to their end marker alone
    set specs [lmap deck $decks { dict create name [file rootname $deck] dir $dir checks marker }]
    set logs [deck_logs [run_deck_list $specs 2]]

    # A group whose operating point failed with every option runs again alone, in a fresh
    # process with the sparse solver. At -40 C groups stopped at the bias core's first time
    # point where the same group solved alone, or alone with the sparse solver
    set failed {}
    foreach log $logs {
        foreach line [split [read_text $log] \n] {
            if {[regexp {^retry with (\S+)} $line -> option]} {
                puts "[file tail [file rootname $log]]: operating point retried with $option"
            }
            if {[regexp {^tune (\S+) \S+ (\S+) -1$} $line -> range code]} {
                dict set failed [list $range $code 1] 1
            } elseif {[regexp {^supply (\S+) \S+ (\S+) (\S+) -1$} $line -> range code supply]} {
                dict set failed [list $range $code $supply] 1
            }
        }
    }
    set alone {}
    foreach key [dict keys $failed] {
        set deck ${name}_alone_[llength $alone].sp
        write_text [file join $dir $deck] [tune_deck $settings [dict get $groups $key] $periods ""]
        lappend alone $deck
        puts "$name: range [lindex $key 0], code [lindex $key 1], supply [lindex $key 2] run again alone with the sparse solver"
    }
    set kept {}
    foreach log $logs {
        foreach line [split [read_text $log] \n] {
            if {[regexp {^(?:tune|starve|power) (\S+) \S+ (\S+) } $line -> range code]} {
                if {[dict exists $failed [list $range $code 1]]} { continue }
            } elseif {[regexp {^supply (\S+) \S+ (\S+) (\S+) } $line -> range code supply]} {
                if {[dict exists $failed [list $range $code $supply]]} { continue }
            }
            lappend kept $line
        }
    }
    if {[llength $alone]} {
        foreach log [run_parallel $dir $alone 0] {
            foreach line [split [read_text $log] \n] {
                if {[regexp {^retry with (\S+)} $line -> option]} {
                    puts "[file tail [file rootname $log]]: operating point retried with $option"
                }
                lappend kept $line
            }
        }
    }

    set text "tune_corner [dict get $settings corner]\n"
    set count 0
    foreach line $kept {
        if {[regexp {^(tune|starve|power|supply) } $line]} { append text $line\n }
        if {[regexp {^(tune|supply) } $line]} { incr count }
    }
    if {$count != [llength $runs]} {
        puts stderr "$name: $count frequencies for [llength $runs] runs"
        exit 1
    }
    set log [file join $dir $name.log]
    write_text $log $text
    return $log
}

# periods measured in a run's first setting, from the second rising edge of ph0 after
# the operating point, and in each band stepped in after it, from the second rising edge
# after the step. Each step settles within the period it falls in, as the band lines only
# switch capacitors, while a code or range step moves the starving bias for over 4 ns
set first_periods 6
set stepped_periods 2
# periods of the first setting in the preset's range and band searches, whose choices lie
# several percent apart
set search_periods 2
# largest time step. The frequency reads 0.07 to 0.19 % low against 1 ps steps, and larger
# steps would move the preset codes against the model and loop benches' runs
set tune_step 3p

# supplies, and the range, band and code lines, which the tuning decks set with alter.
# An altered value outlives a reset, so each transient sets every line
proc setting_sources {} {
    set text ".param supply=1\n"
    append text "vdd vdd 0 {vdd}\nvring vring 0 {vdd * supply}\n"
    for {set bit 0} {$bit < 2} {incr bit} {
        append text "vrange$bit range$bit 0 0\n"
    }
    for {set k 1} {$k <= 7} {incr k} {
        append text "vband$k band$k 0 0\n"
    }
    for {set bit 0} {$bit < 6} {incr bit} {
        append text "vcode$bit d$bit 0 0\n"
    }
    append text "Xbias vring 0 vbn bias\nXidac vring 0 vbn range0 range1 d0 d1 d2 d3 d4 d5 vsn vsp idac\n"
    return $text
}

# alter commands that set the band lines, or with range and code every setting line
proc setting_alters {vdd band {range ""} {code ""}} {
    set text ""
    if {$range ne ""} {
        for {set bit 0} {$bit < 2} {incr bit} {
            append text "alter vrange$bit dc=[expr {($range >> $bit) & 1 ? $vdd : 0}]\n"
        }
        for {set bit 0} {$bit < 6} {incr bit} {
            append text "alter vcode$bit dc=[expr {($code >> $bit) & 1 ? $vdd : 0}]\n"
        }
    }
    for {set k 1} {$k <= 7} {incr k} {
        append text "alter vband$k dc=[expr {$band >= $k ? $vdd : 0}]\n"
    }
    return $text
}

# one attempt at a transient that starts at the first band of a group and steps the band
# lines at the stop after each band's last measured edge. A band's frequency is f_INDEX,
# its vsn diode current current_INDEX and its ring supply current drawn_INDEX, and the
# attempt leaves good at 0 if any band has no frequency. The transient stops at checks
# placed from the period that it measures. A band without its edges by its 24th check or
# by the transient's end fails the attempt, and so does a transient without a first time
# step, which resume would only run again from its start
proc tune_attempts {settings range code bands periods} {
    global stepped_periods tune_step
    set vdd [dict get $settings vdd]
    set half [expr {$vdd / 2.0}]
    set stop [expr {6.0 * [llength $bands] + 4.0}]
    # defaults in the const plot, which destroy all leaves current, for any value that
    # the attempt's own plot never gets
    set text "destroy all\nlet good = 1\nlet running = 0\n"
    for {set index 0} {$index < [llength $bands]} {incr index} {
        append text "let f_$index = -1\nlet current_$index = -1\nlet drawn_$index = 0\n"
    }
    append text [setting_alters $vdd [lindex $bands 0] $range $code]
    # give the save list again, since delete all clears it with the stops
    append text "delete all\nsave v(ph0) @n.xidac.nvsndiode\[ids\] i(vring)\nstop when time > 0.4n\ntran $tune_step ${stop}n 0 $tune_step\nlet running = length(time) gt 1\nlet period = 0.5n\n"
    set index 0
    foreach band $bands {
        set count [expr {$index ? $stepped_periods : $periods}]
        if {$index} {
            append text "if running > 0 and good > 0\nlet start = time\[length(time) - 1\]\n"
            append text [setting_alters $vdd $band]
            append text "end\n"
        } else {
            append text "let start = 0\n"
        }
        append text [string map [list HALF $half STOP [expr {$stop - 0.5}]n PERIODS $count LAST [expr {$count + 2}] INDEX $index] {let opening = -1
let first = -1
let last = -1
let checks = 0
while last < 0 and checks < 24 and running > 0 and good > 0
meas tran opening when v(ph0)=HALF rise=1 td=$&start
meas tran first when v(ph0)=HALF rise=2 td=$&start
meas tran last when v(ph0)=HALF rise=LAST td=$&start
if last < 0
let now = time[length(time) - 1]
if now > STOP
let running = 0
end
let next = now + 2 * period
if first > 0
let next = first + (PERIODS + 0.15) * (first - opening)
end
if next < now + 0.1 * period
let next = now + 0.1 * period
end
if running > 0
delete all
stop when time > $&next
resume
end
end
let checks = checks + 1
end
if last > first and first > 0
let period = (last - first) / PERIODS
let f_INDEX = 1 / period
meas tran current_INDEX avg @n.xidac.nvsndiode[ids] from=$&first to=$&last
meas tran drawn_INDEX avg i(vring) from=$&first to=$&last
else
let good = 0
end
}]
        incr index
    }
    return $text
}

# the runs of a deck in groups of one range, code and supply, each group one transient
# whose band lines step from run to run, and the options that each group retries. With
# the buffers and stacks guessed no group needed a retry at tt, ss or ff (Ring, Failures
# met), and each retry is printed. A group that fails all three leaves a frequency of -1,
# and runs again alone (tune_ring)
proc tune_deck {settings runs {periods ""} {solver klu}} {
    global first_periods
    if {$periods eq ""} { set periods $first_periods }
    set vdd [dict get $settings vdd]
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

* guess every buffer and stack at the level that the held ring gives it. The plain newton
* step fails from zero bias in every setting, and without these guesses the gmin stepping
* after it ended at ff on a false point with the taps of held-low nodes at 4e15 V
.nodeset v(xout0.mid)={vdd} v(ph0)=0 v(xout1.mid)={vdd} v(ph1)=0 v(xout2.mid)={vdd} v(ph2)=0
.nodeset v(xout3.mid)=0 v(ph3)={vdd} v(xout4.mid)=0 v(ph4)={vdd}
.nodeset v(xtap2.mid)={vdd} v(tap2)=0 v(xtap4.mid)={vdd} v(tap4)=0
.nodeset v(xring.xdummytap0.mid)={vdd * supply} v(xring.tap0)=0
.nodeset v(xring.xdummytap1.mid)=0 v(xring.tap1)={vdd * supply}
.nodeset v(xring.xdummytap3.mid)=0 v(xring.tap3)={vdd * supply}
.nodeset v(xring.xstage0.top)={vdd * supply} v(xring.xstage1.top)={vdd * supply} v(xring.xstage2.top)={vdd * supply}
.nodeset v(xring.xstage3.top)={vdd * supply} v(xring.xstage4.top)={vdd * supply}
.nodeset v(xring.xstage0.bottom)=0 v(xring.xstage1.bottom)=0 v(xring.xstage2.bottom)=0
.nodeset v(xring.xstage3.bottom)=0 v(xring.xstage4.bottom)=0
.save v(ph0) @n.xidac.nvsndiode[ids] i(vring)
}
    append deck ".options method=trap $solver\n.control\n"
    # groups in the order of their first run
    set groups {}
    foreach run $runs {
        lassign $run range band code supply
        if {$supply eq ""} { set supply 1 }
        dict lappend groups [list $range $code $supply] $band
    }
    set supply_now 1
    dict for {key bands} $groups {
        lassign $key range code supply
        if {$supply != $supply_now} {
            append deck "alterparam supply=$supply\nreset\n"
            set supply_now $supply
        }
        append deck "* range $range, code $code, supply $supply, bands $bands\n"
        set attempt [tune_attempts $settings $range $code $bands $periods]
        append deck $attempt
        foreach option {noopiter gminsteps=50} {
            append deck "if good = 0\necho retry with $option\noption $option\n$attempt"
        }
        append deck "end\nend\n"
        set index 0
        foreach band $bands {
            append deck "let power = -drawn_$index * $vdd * $supply\n"
            if {$supply == 1} {
                append deck "echo tune $range $band $code \$&f_$index\n"
                append deck "echo starve $range $band $code \$&current_$index\n"
                append deck "echo power $range $band $code \$&power\n"
            } else {
                append deck "echo supply $range $band $code $supply \$&f_$index\n"
            }
            incr index
        }
    }
    append deck "echo bench_complete\n.endc\n.end\n"
    return $deck
}

# range, band and code nearest a target frequency in Hz, from this corner's own runs, as
# a dict with keys range band code frequency. The range is the one whose coverage has its
# middle nearest the target, the band the nearest at code 32, and the code the nearest
# measured. Each search starts from range 1 and goes on until adjacent measured settings
# bracket the target (nukilcm.tuning preset), as the start-up sequencer does. The runs of
# each search are gathered in name_range.log, name_band.log and name_near.log
proc preset_codes {settings target {name preset}} {
    global search_periods
    set dir [dict get $settings dir]
    set logs {}
    set rounds {}
    for {set round 1} {$round <= 16} {incr round} {
        set answer [python_measure nukilcm.tuning preset $target {*}$logs]
        if {[regexp {^preset (\d+) (\d+) (\d+) (\S+)$} $answer -> range band code frequency]} {
            return [dict create range $range band $band code $code frequency $frequency]
        }
        set lines [split [string trim $answer] \n]
        if {![regexp {^stage (range|band|near)$} [lindex $lines 0] -> stage]} { fail "unread preset search: $answer" }
        set runs {}
        foreach line [lrange $lines 1 end] {
            if {![regexp {^run (\d+) (\d+) (\d+)$} $line -> range band code]} { fail "unread preset search: $answer" }
            lappend runs [list $range $band $code]
        }
        if {[llength $runs] == 0} { fail "preset search at the $stage stage asked for no runs" }
        dict incr rounds $stage
        set log [tune_ring $settings ${name}_${stage}_[dict get $rounds $stage] $runs [expr {$stage eq "near" ? "" : $search_periods}]]
        lappend logs $log
        set text [expr {[dict get $rounds $stage] == 1 ? "" : [read_text [file join $dir ${name}_$stage.log]]}]
        foreach line [split [read_text $log] \n] {
            if {$line ne "" && ($text eq "" || ![string match tune_corner* $line])} { append text $line\n }
        }
        write_text [file join $dir ${name}_$stage.log] $text
    }
    fail "the preset search ended no stage within 16 rounds"
}
