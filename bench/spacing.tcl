source [file join [file dirname [info script]] lib common.tcl]

set settings [corner_settings]
set dir [dict get $settings dir]
set vdd [dict get $settings vdd]
set target 4.0e9

# fixed seeds of the mismatch runs. The run without mismatch is seed 0 in the figures
set seeds {1 2 3 4 5 6 7 8}

# threshold offset sigma in V of a device with nfin x L of 21 nm
set sigma_unit 0.030

# cells whose every device takes its own offset, reached from the top level. The
# reference buffer, pulse generator, divider and detector sit idle in this bench
# (reference low, injection off, divider in reset) and keep nominal devices
set mismatched_cells {ilcm ring ring_stage injector outbuf phasebuf bias idac}

# about 200 steps a cycle. The intervals settle to 0.01 ps within two periods of the
# held start, and are averaged over the six cycles of the last window
set max_step 1.25p
set window 1.5e-9
set stop 2.25e-9

# operating point options tried in turn, those of the whole-ilcm decks but uic. A run
# started with uic at ff still drifted by 0.3 % in period 4 ns later, as the bias
# filters recover
set operating_points [lsearch -all -inline -not -exact $operating_point_options uic]

# decks at once, each one ngspice thread
set width 3

# the largest step is halved for a deck that stops with timestep too small
set step_ladder [list $max_step 0.625p]

# subcircuit text as joined lines, from the netlist and the files it includes, or from
# cells/ for a level above them
proc subckt_lines {settings name} {
    global subckt_cache
    if {[info exists subckt_cache($name)]} { return $subckt_cache($name) }
    set netlist [dict get $settings netlist]
    set paths [list $netlist]
    foreach {-> path} [regexp -all -inline -line -nocase {^\s*\.include\s+"?([^"\s]+)"?} [read_text $netlist]] {
        lappend paths [file normalize [file join [file dirname $netlist] $path]]
    }
    lappend paths [file join $::root cells $name.sp]
    foreach path $paths {
        set inside 0
        set lines {}
        foreach line [joined_lines [read_text $path]] {
            if {[regexp -nocase "^\\s*\\.subckt\\s+$name\\s" "$line "]} { set inside 1 }
            if {$inside} { lappend lines $line }
            if {$inside && [regexp -nocase {^\s*\.ends} $line]} {
                set subckt_cache($name) $lines
                return $lines
            }
        }
    }
    fail "no subcircuit $name in the netlist or cells/"
}

# continuation lines joined, comments and inline comments dropped
proc joined_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        regsub {\s\$.*$} $line "" line
        if {[regexp {^\s*\*} $line] || [string trim $line] eq ""} { continue }
        if {[string index [string trimleft $line] 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range [string trimleft $line] 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# a plain SPICE number with an optional scale suffix
proc spice_number {text} {
    if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkgt]?)$} $text -> mantissa suffix]} {
        fail "cannot read '$text' as a number"
    }
    set scale [dict create "" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12]
    return [expr {$mantissa * [dict get $scale [string tolower $suffix]]}]
}

# splitmix64, whose streams from neighbouring seeds are unrelated
proc next_random {} {
    global random_state
    set mask 0xFFFFFFFFFFFFFFFF
    set random_state [expr {($random_state + 0x9E3779B97F4A7C15) & $mask}]
    set z $random_state
    set z [expr {(($z ^ ($z >> 30)) * 0xBF58476D1CE4E5B9) & $mask}]
    set z [expr {(($z ^ ($z >> 27)) * 0x94D049BB133111EB) & $mask}]
    return [expr {$z ^ ($z >> 31)}]
}

proc uniform {} {
    return [expr {(([next_random] >> 11) + 0.5) / 9007199254740992.0}]
}

proc gaussian {} {
    return [expr {sqrt(-2.0 * log([uniform])) * cos(2 * acos(-1) * [uniform])}]
}

# a copy of cell for the instance at path, named after the path, with delvtrand on each
# device and copies of its mismatched children. Appends the definitions to
# mismatch_text and each device's path, offset and sigma to mismatch_devices
proc mismatch_copy {settings cell path} {
    global mismatch_text mismatch_devices mismatched_cells sigma_unit mismatch_seed
    set copy "${cell}_s${mismatch_seed}_[join $path _]"
    set lines [subckt_lines $settings $cell]
    set body ""
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt"} {
            append body ".subckt $copy [lrange $words 2 end]\n"
        } elseif {$head eq ".ends"} {
            append body ".ends\n"
        } elseif {[string match n* $head]} {
            if {[llength $words] < 6} { fail "$cell: cannot read device line '$line'" }
            set length ""
            set fins ""
            foreach word [lrange $words 6 end] {
                if {[regexp -nocase {^l=(\S+)$} $word -> value]} { set length [spice_number $value] }
                if {[regexp -nocase {^nfin=(\S+)$} $word -> value]} { set fins [spice_number $value] }
                if {[regexp -nocase {^delvtrand=} $word]} { fail "$cell: $head already has delvtrand" }
            }
            if {$length eq "" || $fins eq ""} { fail "$cell: $head lacks l or nfin" }
            set sigma [expr {$sigma_unit / sqrt($fins * $length / 21e-9)}]
            set offset [expr {$sigma * [gaussian]}]
            lappend mismatch_devices [list "[join [concat $path $head] .]" $offset $sigma]
            append body "$line delvtrand=[format %.6e $offset]\n"
        } elseif {[string match x* $head]} {
            set nets [lrange $words 1 end]
            while {[llength $nets] && [string match *=* [lindex $nets end]]} { set nets [lrange $nets 0 end-1] }
            set child [string tolower [lindex $nets end]]
            if {$child in $mismatched_cells} {
                set child_copy [mismatch_copy $settings $child [concat $path $head]]
                append body "[lrange $words 0 [llength $nets]-1] $child_copy [lrange $words [llength $nets]+1 end]\n"
            } else {
                append body $line\n
            }
        } elseif {[string match r* $head] || [string match c* $head]} {
            append body $line\n
        } else {
            fail "$cell: unexpected line '$line'"
        }
    }
    append mismatch_text $body
    return $copy
}

# file of the mismatched top level for one seed, in the run folder, and its name and
# device list
proc mismatch_netlist {settings seed} {
    global mismatch_text mismatch_devices random_state mismatch_seed
    set random_state $seed
    set mismatch_seed $seed
    set mismatch_text "* every device's own threshold offset, seed $seed\n"
    set mismatch_devices {}
    set top [mismatch_copy $settings ilcm xilcm]
    set path [file join [dict get $settings dir] mismatched_cells_$seed.sp]
    write_text $path $mismatch_text
    return [list $path $top $mismatch_devices]
}

# offsets divided by their sigma must look like one standard normal draw each
proc check_draws {seed devices} {
    set count [llength $devices]
    if {$count < 100} { fail "seed $seed: only $count mismatched devices" }
    set sum 0.0
    set squares 0.0
    foreach device $devices {
        lassign $device path offset sigma
        set unit [expr {$offset / $sigma}]
        set sum [expr {$sum + $unit}]
        set squares [expr {$squares + $unit * $unit}]
    }
    set mean [expr {$sum / $count}]
    set spread [expr {sqrt($squares / $count - $mean * $mean)}]
    if {abs($mean) > 0.3 || $spread < 0.8 || $spread > 1.25} {
        fail "seed $seed: offsets over sigma have mean $mean and spread $spread over $count devices"
    }
    return $count
}

# operating point deck of the bias and dac with the seed's offsets
proc bias_deck {settings name cells bias idac preset} {
    lassign $preset range band code
    set deck "bias point $name at [dict get $settings corner]\n"
    append deck ".include [dict get $settings header]\n"
    append deck ".include [dict get $settings netlist]\n"
    if {$cells ne ""} { append deck ".include $cells\n" }
    append deck "vring vring 0 {vdd}\n"
    append deck [range_sources $range]
    append deck [code_sources $code]
    append deck "Xbias vring 0 vbn $bias\nXidac vring 0 vbn range0 range1 d0 d1 d2 d3 d4 d5 vsn vsp $idac\n"
    append deck ".control\nop\nprint all > [file join [dict get $settings dir] ${name}_bias.txt]\necho bench_complete\n.endc\n.end\n"
    return $deck
}

# .ic lines under xilcm from that operating point
proc bias_holds {settings name} {
    set text ""
    foreach line [split [read_text [file join [dict get $settings dir] ${name}_bias.txt]] \n] {
        if {[regexp {^\s*(x(?:bias|idac)\.\S+|vbn|vsn|vsp)\s*=\s*(\S+)} $line -> node value]} {
            append text ".ic v(xilcm.$node)=$value\n"
        }
    }
    foreach node {vbn vsn vsp} {
        if {![string match "*v(xilcm.$node)*" $text]} { fail "$name: bias point lacks $node" }
    }
    return $text
}

# the whole top level free-running: injection off, the reference pad held low through
# its source, the divider in reset, codes from sources, every phase loaded
proc spacing_deck {settings name cells top preset holds devices} {
    global root max_step stop
    set vdd [dict get $settings vdd]
    lassign $preset range band code
    set deck [deck_preamble $settings "phase spacing $name at [dict get $settings corner]"]
    append deck ".include $root/cells/ilcm.sp\n"
    if {$cells ne ""} { append deck ".include $cells\n" }
    append deck "vdd vdd 0 {vdd}\nvring vring 0 {vdd}\n"
    append deck "vsource source 0 0\nRsource source ref_pad 100\n"
    append deck [band_sources $band]
    append deck [range_sources $range]
    append deck [code_sources $code]
    append deck "vr0 r0 0 {vdd}\nvr1 r1 0 0\nvinject inj_en 0 0\nvreset rst_n 0 0\n"
    append deck "
Xilcm vdd vring 0 ref_pad inj_en rst_n r0 r1
+ band1 band2 band3 band4 band5 band6 band7 d0 d1 d2 d3 d4 d5 range0 range1
+ ref div early late ph0 ph1 ph2 ph3 ph4 $top
Cload0 ph0 0 8f
Cload1 ph1 0 8f
Cload2 ph2 0 8f
Cload3 ph3 0 8f
Cload4 ph4 0 8f
"
    append deck [ilcm_holds $vdd]
    # hold the pulse generator's node between its two off PMOS, which has no DC path with
    # inj_en low. Without the hold, the operating point at ff failed on it for some seeds
    append deck ".ic v(xilcm.xpulsegen.high)=$vdd\n"
    append deck $holds
    append deck ".save v(ph0) v(ph1) v(ph2) v(ph3) v(ph4)\n"
    append deck ".options method=trap\n"
    append deck ".tran $max_step [format %.6e $stop] 0 $max_step\n"
    append deck ".control\nrun\n"
    append deck "let t_end = time\[length(time) - 1\]\necho \"t_end = \$&t_end\"\n"
    append deck "wrdata [file join [dict get $settings dir] $name.txt] v(ph0) v(ph1) v(ph2) v(ph3) v(ph4)\n"
    # read every offset back, to show that each instance holds its own
    foreach device $devices {
        append deck "print @n.[lindex $device 0]\[delvtrand\]\n"
    }
    append deck "echo bench_complete\n.endc\n.end\n"
    return $deck
}

# every offset that ngspice holds must be the one drawn for that instance
proc check_readback {name log devices} {
    set held {}
    foreach {-> path value} [regexp -all -inline -line {^@n\.(\S+)\[delvtrand\] = (\S+)$} [read_text $log]] {
        dict set held $path $value
    }
    if {[dict size $held] != [llength $devices]} {
        fail "$name: ngspice gave [dict size $held] offsets for [llength $devices] devices, see $log"
    }
    foreach device $devices {
        lassign $device path offset
        if {![dict exists $held $path] || abs([dict get $held $path] - $offset) > 1e-6 * abs($offset) + 1e-12} {
            fail "$name: ngspice holds no offset $offset on $path, see $log"
        }
    }
}

# decks at most width at once, each started again with the next operating point option
# or a smaller step when it stops short
proc run_decks {settings specs} {
    global deck_queue decks_running width step_ladder
    set deck_queue {}
    foreach spec $specs {
        lappend deck_queue [list $spec [list [lindex $::operating_points 0] [lindex $step_ladder 0]]]
    }
    set decks_running 0
    start_next_decks $settings
    while {$decks_running > 0} {
        vwait decks_running
    }
}

proc start_next_decks {settings} {
    global deck_queue decks_running width
    while {$decks_running < $width && [llength $deck_queue]} {
        set item [lindex $deck_queue 0]
        set deck_queue [lrange $deck_queue 1 end]
        lassign $item spec attempt
        lassign $spec name text stop
        lassign $attempt option step
        set dir [dict get $settings dir]
        write_text [file join $dir $name.sp] [operating_point_variant $text $option $step [dict get $settings vdd]]
        set log [open [file join $dir $name.log] w]
        set channel [open "|[ngspice_command [file join $dir $name.sp]] 2>@1" r]
        fconfigure $channel -blocking 0
        fileevent $channel readable [list finish_deck $settings $spec $attempt $channel $log]
        incr decks_running
    }
}

proc finish_deck {settings spec attempt channel log_channel} {
    global deck_queue decks_running step_ladder
    puts -nonewline $log_channel [read $channel]
    if {![eof $channel]} { return }
    fconfigure $channel -blocking 1
    catch {close $channel}
    close $log_channel
    set dir [dict get $settings dir]
    lassign $spec name text stop
    lassign $attempt option step
    set log [file join $dir $name.log]
    if {[reached_stop $log $stop]} {
        check_log $name.sp $log
        if {$option ne "" || $step ne [lindex $step_ladder 0]} {
            puts "$name: operating point with options '$option' and $step steps"
        }
    } else {
        set failed [file join $dir ${name}_[string map {= {}} $option]_$step.log]
        file rename -force $log $failed
        puts stderr "$name: no transient to the stop time with options '$option' and $step steps, see $failed"
        set next [next_attempt $failed $option $step $step_ladder $::operating_points]
        if {$next eq ""} { fail "$name: every operating point option and step failed" }
        lappend deck_queue [list $spec $next]
    }
    incr decks_running -1
    start_next_decks $settings
}


set preset [preset_codes $settings $target spacing_preset]
foreach key {range band code frequency} {
    puts "preset_$key = [dict get $preset $key]"
}
set codes [list [dict get $preset range] [dict get $preset band] [dict get $preset code]]

# mismatched copies and their bias points, then the whole-circuit runs
set runs [list [list systematic "" ilcm {}]]
set bias_decks {}
write_text [file join $dir systematic_bias.sp] [bias_deck $settings systematic "" bias idac $codes]
lappend bias_decks systematic_bias.sp
foreach seed $seeds {
    lassign [mismatch_netlist $settings $seed] path top devices
    set name mismatch_$seed
    puts "seed${seed}_devices = [check_draws $seed $devices]"
    set bias [lindex [regexp -inline -line -nocase {^\.subckt (bias_\S+)} [read_text $path]] 1]
    set idac [lindex [regexp -inline -line -nocase {^\.subckt (idac_\S+)} [read_text $path]] 1]
    if {$bias eq "" || $idac eq ""} { fail "seed $seed: no mismatched bias or idac in $path" }
    write_text [file join $dir ${name}_bias.sp] [bias_deck $settings $name $path $bias $idac $codes]
    lappend bias_decks ${name}_bias.sp
    lappend runs [list $name $path $top $devices]
}
run_parallel $dir $bias_decks 1 $width

set specs {}
foreach run $runs {
    lassign $run name cells top devices
    set deck [spacing_deck $settings $name $cells $top $codes [bias_holds $settings $name] $devices]
    lappend specs [list $name $deck $stop]
}
run_decks $settings $specs

set arguments [list --vdd $vdd --window $window --systematic [file join $dir systematic.txt]]
foreach run $runs {
    lassign $run name cells top devices
    if {$name ne "systematic"} {
        check_readback $name [file join $dir $name.log] $devices
        lappend arguments --seed [string range $name [string length mismatch_] end]:[file join $dir $name.txt]
    }
}
puts [python_measure nukilcm.spacing {*}$arguments]
cpu_report $dir
