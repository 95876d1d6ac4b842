source [file join [file dirname [info script]] common.tcl]

set settings [corner_settings]
set runs {}
foreach band {0 1 2 3 4 5 6 7} {
    foreach code {0 32 63} {
        lappend runs [list $band $code]
    }
}
set log [tune_ring $settings ring $runs]
puts [python_measure nukilcm.tuning $log]
