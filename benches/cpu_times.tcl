# Seconds each bench run took, from its files under build/signoff/*/spec, for
# the DCO and the drawn core. Every run is one single-threaded ngspice (or one
# command of several), so its wall time is close to its CPU time on an idle
# core.
set root [file dirname [file dirname [file normalize [info script]]]]
set total 0
set found 0
foreach configuration {dco ring_core} {
    set spec [file join $root build signoff $configuration spec]
    if {![file isdirectory $spec]} {
        puts stderr "no sign-off run in $spec"
        exit 1
    }
    foreach bench [lsort [glob -nocomplain -type d -directory $spec *]] {
        set times {}
        foreach run [lsort [glob -nocomplain -type d -directory $bench *]] {
            set first [lindex [lsort -integer [lmap file [glob -nocomplain -directory $run *.sp *.spice] {file mtime $file}]] 0]
            set last [lindex [lsort -integer [lmap file [glob -nocomplain -directory $run *.log] {file mtime $file}]] end]
            if {$first eq "" || $last eq ""} continue
            lappend times [expr {$last - $first}]
        }
        if {![llength $times]} continue
        incr found
        set sum [tcl::mathop::+ {*}$times]
        incr total $sum
        puts [format "%-10s %-10s %3d runs  %6d s in all  %5d s the longest" $configuration [file tail $bench] [llength $times] $sum [tcl::mathfunc::max {*}$times]]
    }
}
if {!$found} {
    puts stderr "no bench runs found"
    exit 1
}
puts [format "%-21s %6d s" "all benches" $total]
