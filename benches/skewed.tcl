# Skewed-corner sweep for the restorer and start-up (make skewed): sf and fs,
# -20 and 85 C, 1.08 and 1.32 V, codes (0,0) and (15,63). Writes doc/skewed.rst.
set benches [file dirname [file normalize [info script]]]
set root [file dirname $benches]
lappend auto_path [file join $root meas]
package require meas

set kit [file join $env(PDK_ROOT) ihp-sg13g2]
set models [file join $kit libs.tech ngspice models]
set folder [file join $root build skewed]

# one point, run in its own folder: prints "f_out_ghz startup_ns swing_v"
proc run_point {process temp vdd coarse medium} {
    global benches root kit models folder
    set name [format "%s_%s_%s_%d_%d" $process $temp $vdd $coarse $medium]
    set here [file join $folder $name]
    file mkdir $here
    set init [open [file join $here .spiceinit] w]
    puts $init "set num_threads=1"
    foreach osdi [lsort [glob [file join $kit libs.tech ngspice osdi *.osdi]]] {
        puts $init "osdi $osdi"
    }
    puts $init "optran 1 1 1 1u 1m 0"
    close $init

    set deck [open [file join $here run.sp] w]
    puts $deck "* skewed point $name"
    puts $deck ".lib $models/cornerMOSlv.lib mos_$process"
    puts $deck ".lib $models/cornerRES.lib res_typ"
    puts $deck ".lib $models/cornerCAP.lib cap_typ"
    puts $deck ".option method=gear reltol=1e-4 rshunt=1e11"
    puts $deck ".temp $temp"
    puts $deck ".param vdd=$vdd"
    foreach netlist [lsort [glob [file join $root build xschem *.spice]]] {
        puts $deck ".include $netlist"
    }
    puts $deck ".include [file join $kit libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]"
    puts $deck ".include [file join $benches stimulus.sp]"
    puts $deck ".include [file join $benches dut.sp]"
    puts $deck ".param coarse_code=$coarse medium_code=$medium"
    puts $deck ".tran 5p 40n"
    puts $deck ".control"
    puts $deck "run"
    set nodes [lmap k {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {string cat "v(xdut.xcore.p" $k ")"}]
    puts $deck "write [file join $here run.raw] v(rf_out) v(en) $nodes"
    puts $deck ".endc"
    puts $deck ".end"
    close $deck

    cd $here
    set ::env(SPICE_USERINIT_DIR) $here
    meas::run_ngspice run.sp [file join $here run.raw] -log [file join $here run.log]
    set raw [meas::read_raw [file join $here run.raw]]
    set time [meas::vector $raw time]
    set rf [meas::vector $raw rf_out]
    set frequency [meas::frequency $time $rf [expr {$vdd / 2.0}] -after 22e-9 -min_edges 24]
    set diffs {}
    for {set k 0} {$k < 8} {incr k} {
        set p [meas::vector $raw v(xdut.xcore.p$k)]
        set n [meas::vector $raw v(xdut.xcore.p[expr {$k + 8}])]
        lappend diffs [lmap a $p b $n {expr {$a - $b}}]
    }
    set enable [lindex [meas::crossings $time [meas::vector $raw en] [expr {$vdd / 2.0}] -rise] 0]
    set start [meas::startup $time $diffs $enable]
    set settled [lmap t $time v $rf {if {$t > 22e-9} {set v} else continue}]
    set swing [expr {[tcl::mathfunc::max {*}$settled] - [tcl::mathfunc::min {*}$settled]}]
    return [format "%.4f %.3f %.3f" [expr {$frequency / 1e9}] [expr {$start * 1e9}] $swing]
}

proc point_name {process temp vdd coarse medium} {
    return [format "%s_%s_%s_%d_%d" $process $temp $vdd $coarse $medium]
}

# one point in a child process: the result, or the failure, goes to a file
if {[lindex $argv 0] eq "point"} {
    set point [lrange $argv 1 end]
    set failed [catch {run_point {*}$point} result]
    set channel [open [file join $folder [point_name {*}$point] result.txt] w]
    puts $channel [expr {$failed ? "failed [lindex [split $result \n] 0]" : "ok $result"}]
    close $channel
    exit 0
}

# all points, a few at a time
set points {}
foreach process {sf fs} {
    foreach temp {-20 85} {
        foreach vdd {1.08 1.32} {
            foreach code {{0 0} {15 63}} {
                lappend points [list $process $temp $vdd {*}$code]
            }
        }
    }
}
file delete -force $folder
file mkdir $folder
set list [file join $folder points.txt]
set channel [open $list w]
puts $channel [join $points \n]
close $channel
set parallel [expr {max(1, [exec nproc] / 2)}]
exec xargs -P $parallel -L 1 [info nameofexecutable] [file normalize [info script]] point < $list

# record, failures too
set lines {}
lappend lines "Skewed-corner sweep" "===================" ""
lappend lines "Written by \`\`benches/skewed.tcl\`\` (\`\`make skewed\`\`) from schematic runs of the"
lappend lines "whole DCO, 40 ns each, enabled at 10 ns, typical resistors and"
lappend lines "capacitors. Start-up is timed as in the startup bench; swing is rf_out's"
lappend lines "peak-to-peak after 22 ns." ""
lappend lines ".. list-table::" "   :header-rows: 1" ""
lappend lines "   * - process" "     - temp (C)" "     - vdd (V)" "     - code" "     - f_out (GHz)" "     - start-up (ns)" "     - swing (V)"
set failures 0
foreach point $points {
    lassign $point process temp vdd coarse medium
    set file [file join $folder [point_name {*}$point] result.txt]
    set result [expr {[file exists $file] ? [string trim [read [set in [open $file]]][close $in]] : "failed no result written"}]
    if {[lindex $result 0] eq "ok"} {
        lassign [lrange $result 1 end] frequency start swing
    } else {
        incr failures
        set frequency "failed: [lrange $result 1 end]"
        set start -
        set swing -
    }
    lappend lines "   * - $process" "     - $temp" "     - $vdd" "     - ($coarse,$medium)" "     - $frequency" "     - $start" "     - $swing"
}
lappend lines "" "Points that failed: $failures of [llength $points]."
set channel [open [file join $root doc skewed.rst] w]
puts $channel [join $lines \n]
close $channel
puts "skewed: [expr {[llength $points] - $failures}] of [llength $points] points ran, record in doc/skewed.rst"
