# Seconds each bench run took, from its files under build/signoff/dco/spec.
# Every run is one single-threaded ngspice (or one command of several), so its
# wall time is close to its CPU time on an idle core.
set spec [file join [file dirname [file dirname [file normalize [info script]]]] build signoff dco spec]
if {![file isdirectory $spec]} {
    puts stderr "no sign-off run in $spec"
    exit 1
}
set total 0
foreach bench [lsort [glob -nocomplain -type d -directory $spec *]] {
    set times {}
    foreach run [lsort [glob -nocomplain -type d -directory $bench *]] {
        set first [lindex [lsort -integer [lmap file [glob -nocomplain -directory $run *.sp *.spice] {file mtime $file}]] 0]
        set last [lindex [lsort -integer [lmap file [glob -nocomplain -directory $run *.log] {file mtime $file}]] end]
        if {$first eq "" || $last eq ""} continue
        lappend times [expr {$last - $first}]
    }
    if {![llength $times]} continue
    set sum [tcl::mathop::+ {*}$times]
    incr total $sum
    puts [format "%-10s %3d runs  %6d s in all  %5d s the longest" [file tail $bench] [llength $times] $sum [tcl::mathfunc::max {*}$times]]
}
puts [format "%-10s %6d s" all $total]
