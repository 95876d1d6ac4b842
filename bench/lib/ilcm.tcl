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

# a part of the top level (top_level_part) placed as Xilcm with injection on and every
# phase loaded, its vss on ground
proc ilcm_part {name ports} {
    set nets [lmap port $ports { expr {$port eq "vss" ? 0 : $port} }]
    return "vinject inj_en 0 {vdd}

Xilcm [join $nets] $name
Cload0 ph0 0 8f
Cload1 ph1 0 8f
Cload2 ph2 0 8f
Cload3 ph3 0 8f
Cload4 ph4 0 8f
"
}

# reference at the pad, rail to rail, each edge 50 ps long and centred on its time, high
# for half of the period. Every corner lies on a multiple of grid, the deck's largest
# step. After a corner ngspice's time points fall an odd number of picoseconds later, so a
# corner an odd number of picoseconds after the one before (a half period moved by 2 ps)
# falls on a time point to within rounding, where the resting decks with a moved period
# stopped with timestep too small. An edge keeps its place off the grid by taking the
# ramp's own values at the grid points inside it, so only its two ends are cut, by up to
# one grid step
proc reference_pwl {vdd edges {period 4e-9} {edge_time 50e-12} {grid 2e-12}} {
    set points [list 0 0]
    foreach edge $edges {
        set rise [expr {$edge - $edge_time / 2}]
        foreach {start low high} [list $rise 0 $vdd [expr {$rise + $period / 2}] $vdd 0] {
            lappend points {*}[grid_ramp $start $edge_time $low $high $grid]
        }
    }
    for {set k 2} {$k < [llength $points]} {incr k 2} {
        if {[lindex $points $k] <= [lindex $points [expr {$k - 2}]]} {
            fail "reference corners out of order at [lindex $points $k] s"
        }
    }
    return [join $points]
}

# seconds of a time step written as ngspice writes it, 2p or 1.5p
proc step_seconds {step} {
    if {![regexp {^([0-9.]+)p$} $step -> value] || ![string is double -strict $value]} {
        fail "time step $step is not in picoseconds"
    }
    return [expr {$value * 1e-12}]
}

# corners of a ramp from low at start to high after length, on multiples of grid
proc grid_ramp {start length low high grid} {
    set first [expr {round(floor($start / $grid + 1e-6))}]
    set last [expr {round(ceil(($start + $length) / $grid - 1e-6))}]
    set points {}
    foreach index [list $first [expr {$first + 1}] [expr {$last - 1}] $last] {
        set time [expr {$index * $grid}]
        set share [expr {min(1.0, max(0.0, ($time - $start) / $length))}]
        set point [list [format %.6e $time] [format %.6g [expr {$low + $share * ($high - $low)}]]]
        if {[llength $points] && [lindex $points end-1] eq [lindex $point 0]} { continue }
        lappend points {*}$point
    }
    return $points
}

# .ic lines that hold the whole ilcm's operating point: the ring mid-swing, the divider at
# its reset state with half low, and ref low. The held ring stops the divider's clock and
# leaves half and the five bits with no DC path, and at ff the whole ilcm solves only
# with these held. A top level without the divider (divider 0) holds the rest
proc ilcm_holds {vdd {divider 1}} {
    set text ".ic v(xilcm.n0)=0 v(xilcm.n1)=$vdd v(xilcm.n2)=0 v(xilcm.n3)=$vdd v(xilcm.n4)=0\n"
    if {$divider} {
        append text ".ic v(xilcm.xdivider.half)=0 v(xilcm.xdivider.bit1)=$vdd v(xilcm.xdivider.bit2)=0\n"
        append text ".ic v(xilcm.xdivider.bit3)=$vdd v(xilcm.xdivider.bit4)=0 v(xilcm.xdivider.bit5)=$vdd\n"
    }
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

# largest time steps of a deck whose reference fires the detector's clocks, from a ladder.
# The late clock's edge takes 2.9 ps from 20 to 80 % at ff, 3.8 at tt and 5.2 at ss, and
# a 2 ps step that met it halfway at ff could not be solved at any smaller step (Model
# notes, Decks that stop short). Decks at ff start at 1.5 ps, which crosses that edge in
# as many steps as 2 ps does at tt
proc detector_ladder {settings ladder} {
    set corners [signoff_corners]
    set corner [dict get $settings corner]
    if {![dict exists $corners $corner]} { fail "no sign-off corner $corner for the time step" }
    if {[dict get $corners $corner process] ne "ff"} { return $ladder }
    set from [lsearch -exact $ladder 1.5p]
    if {$from < 0} { fail "no 1.5p step in the ladder $ladder" }
    return [lrange $ladder $from end]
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
