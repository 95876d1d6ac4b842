set corners {
    tt {card TT vdd 0.700 temp 25}
    ss {card SS vdd 0.665 temp 125}
    ff {card FF vdd 0.735 temp -40}
}
set length 42n
set length_m 42e-9
set fins 2
set devices {nmos_lvt pmos_lvt}
set points {half 0.5 full 1.0}
set sweep "dec 20 1k 100meg"
set sweep_points 101

source [file join [file dirname [info script]] lib text.tcl]

proc model_card {text name} {
    set card {}
    set inside 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp -nocase {^\.model\s+(\S+)} $line -> model]} {
            set inside [string equal -nocase $model $name]
            continue
        }
        if {!$inside || [string index $line 0] ne "+"} { continue }
        foreach {-> key value} [regexp -all -inline {(\w+)\s*=\s*(\S+)} $line] {
            dict set card [string tolower $key] $value
        }
    }
    return $card
}

proc find_card {paths name} {
    foreach path $paths {
        set card [model_card [read_text $path] $name]
        if {[dict size $card] > 0} { return $card }
    }
    fail "no model card for $name in [join $paths {, }]"
}

# arguments
set usage "usage: tclsh bench/flicker.tcl tt|ss|ff ?outdir? ?header? ?-vgsn V? ?-vgsp V? ?-length L?"
lassign $argv corner outdir header
set options [lrange $argv 3 end]
if {![dict exists $corners $corner] || [llength $options] % 2} { fail $usage }
foreach {key value} $options {
    if {$key ni {-vgsn -vgsp -length}} { fail $usage }
}
if {$outdir eq ""} { set outdir build/flicker/$corner }
set outdir [file normalize $outdir]
file mkdir $outdir
set vdd [dict get $corners $corner vdd]
set temp [dict get $corners $corner temp]

# models and temperature
if {$header eq ""} {
    if {![info exists env(PDK_ROOT)]} { fail "PDK_ROOT is not set" }
    set card_file $env(PDK_ROOT)/asap7/models/ngspice/7nm_[dict get $corners $corner card].pm
    if {![file readable $card_file]} { fail "missing model file $card_file" }
    set preamble ".include $card_file\n.temp $temp\n"
    set card_files [list $card_file]
    write_text $outdir/.spiceinit "set num_threads=1\nset ng_nomodcheck\nosdi $env(PDK_ROOT)/asap7/models/osdi/bsimcmg.osdi\n"
    set env(SPICE_USERINIT_DIR) $outdir
} else {
    set header [file normalize $header]
    set header_text [read_text $header]
    set preamble ".include $header\n"
    set card_files [list $header]
    foreach {-> path} [regexp -all -inline -line -nocase {^\s*\.inc\w*\s+"?([^"\s]+)"?} $header_text] {
        lappend card_files [file normalize [file join [file dirname $header] $path]]
    }
    regexp -line -nocase {^\s*\.temp\s+([-+0-9.eE]+)} $header_text -> temp
    # take vdd from the header when it sets one, since signoff moves it there
    regexp -line -nocase {^\s*\.param\s+vdd\s*=\s*([-+0-9.eE]+)\s*$} $header_text -> vdd
}

# gate drive and length, |vgs| = vdd unless the ring's starving bias is given
set vgs [dict create nmos_lvt $vdd pmos_lvt $vdd]
if {[dict exists $options -vgsn]} { dict set vgs nmos_lvt [dict get $options -vgsn] }
if {[dict exists $options -vgsp]} { dict set vgs pmos_lvt [dict get $options -vgsp] }
dict for {device value} $vgs {
    if {![string is double -strict $value] || $value <= 0 || $value > $vdd} { fail "gate drive $value for $device" }
}
if {[dict exists $options -length]} {
    set length [dict get $options -length]
    if {![regexp {^([0-9.]+)n$} $length -> nanometres]} { fail "length $length is not in nm" }
    set length_m [expr {$nanometres * 1e-9}]
}

proc write_deck {path device vds} {
    global vdd vgs length fins sweep preamble
    set stem [file rootname [file tail $path]]
    set drive [dict get $vgs $device]
    if {[string match nmos* $device]} {
        set source 0
        set gate $drive
        set drain $vds
    } else {
        set source $vdd
        set gate [expr {$vdd - $drive}]
        set drain [expr {$vdd - $vds}]
    }
    write_text $path "* $device drain noise at |vgs| = $drive V, |vds| = $vds V
$preamble
* keep sparse 1.3, klu breaks .noise
.options sparse

vsource source 0 dc $source
vgate gate 0 dc $gate ac 1
vdrain bias 0 dc $drain
vsense bias drain dc 0
Ndevice drain gate source source $device l=$length nfin=$fins

* vsense holds the drain at ac ground and carries the whole drain noise current.
* hsense is a noiseless 1 ohm readout, so onoise in V/sqrt(Hz) is that current in A/sqrt(Hz)
hsense sense 0 vsense 1

.control
set wr_singlescale
set wr_vecnames
op
let drain_current = abs(i(vsense))
print drain_current > $stem.dc
noise v(sense) vgate $sweep
setplot noise1
wrdata $stem.noise onoise_spectrum
.endc
.end
"
}

proc read_current {path} {
    set text [read_text $path]
    if {![regexp {drain_current\s*=\s*(\S+)} $text -> current] || ![string is double -strict $current] || $current <= 0} {
        fail "no drain current in $path"
    }
    return $current
}

proc check_spectrum {path} {
    global sweep_points
    set lines [split [string trim [read_text $path]] \n]
    if {[lindex $lines 0 0] ne "frequency" || [lindex $lines 0 1] ne "onoise_spectrum"} {
        fail "unexpected columns in $path"
    }
    set rows [lrange $lines 1 end]
    if {[llength $rows] != $sweep_points} {
        fail "$path has [llength $rows] points, $sweep_points expected"
    }
    foreach row $rows {
        lassign $row frequency density
        if {![string is double -strict $frequency] || ![string is double -strict $density] || $density <= 0} {
            fail "bad row in $path: $row"
        }
    }
}

# runs
cd $outdir
set currents {}
foreach device $devices {
    set card [find_card $card_files $device]
    foreach key {eot epsrox xl lint} {
        if {![dict exists $card $key]} { fail "$device card has no $key" }
    }
    foreach {point share} $points {
        set vds [format %.4f [expr {$share * $vdd}]]
        set stem [string range $device 0 3]_vds_$point
        file delete $outdir/$stem.dc $outdir/$stem.noise
        write_deck $outdir/$stem.sp $device $vds

        if {[catch {exec {*}[ngspice_command $stem.sp] >& $stem.log} message]} {
            fail "ngspice failed on $stem.sp: $message"
        }
        if {[regexp -line -nocase {^.*error.*$} [read_text $stem.log] line]} {
            fail "$stem.log: $line"
        }
        foreach suffix {dc noise} {
            if {![file exists $outdir/$stem.$suffix]} { fail "missing $stem.$suffix" }
        }
        check_spectrum $outdir/$stem.noise
        set current [read_current $outdir/$stem.dc]
        dict set currents $device $point $current

        set operating_point ""
        foreach {key value} [list corner $corner device $device vdd $vdd temp $temp \
                vgs [dict get $vgs $device] vds $vds l $length_m nfin $fins drain_current $current \
                eot [dict get $card eot] epsrox [dict get $card epsrox] \
                xl [dict get $card xl] lint [dict get $card lint]] {
            append operating_point "$key = $value\n"
        }
        write_text $outdir/$stem.op $operating_point
        puts [format "%-8s vds = %s V  id = %.4g A" $device $vds $current]
    }
}

# waveform symmetry
set nmos_current [dict get $currents nmos_lvt half]
set pmos_current [dict get $currents pmos_lvt half]
set ratio [expr {$nmos_current / $pmos_current}]
write_text $outdir/symmetric.txt "nmos_current = $nmos_current\npmos_current = $pmos_current\nratio_symmetric = $ratio\n"
puts [format "ratio_symmetric = %.4f" $ratio]
