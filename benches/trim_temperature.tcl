# trim_temperature (make trim_temperature): trims three mismatch samples at
# tt, 27 C and 1.2 V, then measures their spread at -20 C and 85 C and at
# 1.08 V and 1.32 V with the codes kept, at the main code and near the 27 C
# frequency, and writes doc/trim_temperature.rst. It runs as a command bench
# of a private configuration, so that the ring core is the extracted one.
set benches [file dirname [file normalize [info script]]]
set root [file dirname $benches]
source [file join $benches trim_edges.tcl]

if {![info exists env(SIGNOFF_NETLIST)]} {
    puts stderr "trim_temperature: run it with make trim_temperature, which gives it the extracted cells"
    exit 1
}
set kit [file join $env(PDK_ROOT) ihp-sg13g2]
set models [file join $kit libs.tech ngspice models]
set netlist $env(SIGNOFF_NETLIST)
set folder $env(SIGNOFF_DIR)
# The first three spread samples, and the three others whose codes moved
# farthest from mid in the spread bench on the six-bit bank, because a sample
# whose edge error does not follow the bank's step shows most there.
set seeds {1 2 3 4 9 10}
set vdd 1.2

# conditions with the codes held: key, temperature, supply
set conditions {{t-20 -20 1.2} {t85 85 1.2} {v1.08 27 1.08} {v1.32 27 1.32}}
set coarse [dict get [trim::main_code] coarse_code]
set medium [dict get [trim::main_code] medium_code]
set t_enable 6e-9
set step 1.12e-12

# In use, the calibration retunes the code at every start, so each
# condition is also run at a code near the 27 C frequency, estimated from
# the medium step of about 1.13 MHz at tt (56 medium steps a coarse step).
set medium_step 1.13e6

# one run folder: start-up file, header with the sample's seed
proc prepare {name seed temp supply} {
    global kit models folder
    set here [file join $folder $name]
    file delete -force $here
    file mkdir $here
    set init [open [file join $here .spiceinit] w]
    puts $init "set num_threads=1"
    puts $init "set ng_nomodcheck"
    foreach osdi [lsort [glob [file join $kit libs.tech ngspice osdi *.osdi]]] {
        puts $init "osdi $osdi"
    }
    puts $init "optran 1 1 1 1u 1m 0"
    close $init
    set header [open [file join $here header.spice] w]
    puts $header "* sample $seed at $temp C and $supply V"
    foreach {library section} {cornerMOSlv.lib mos_tt_mismatch cornerMOShv.lib mos_tt_mismatch
                               cornerRES.lib res_typ_mismatch cornerCAP.lib cap_typ_mismatch
                               cornerHBT.lib hbt_typ_mismatch cornerDIO.lib dio_tt} {
        puts $header ".lib [file join $models $library] $section"
    }
    puts $header ".option seed=$seed method=gear reltol=1e-4 rshunt=1e11"
    puts $header ".temp $temp"
    puts $header ".param vdd=$supply"
    close $header
    set ::env(SPICE_USERINIT_DIR) $here
    set trim::raw_file [file join $here run.raw]
    set trim::vdd $supply
    cd $here
    return $here
}

# output frequency over the last 5 ns of the session's record
proc output_frequency {} {
    set raw [meas::read_raw $trim::raw_file]
    set after [expr {$session::time - 5e-9}]
    return [meas::frequency [meas::vector $raw time] [meas::vector $raw rf_out] [expr {$trim::vdd / 2}] -after $after]
}

# the codes held at one condition and code: spread and frequency
proc held {name seed temp supply codes coarse medium} {
    global t_enable netlist
    set here [prepare $name $seed $temp $supply]
    lassign $codes code0 code4 code8 code12
    trim::write_deck [file join $here run.sp] [file join $here header.spice] $netlist \
        [dict create coarse_code $coarse medium_code $medium t_enable $t_enable \
             trim_code0 $code0 trim_code4 $code4 trim_code8 $code8 trim_code12 $code12]
    session::open_deck [file join $here run.sp] [file join $here run.log]
    lassign [trim::settle $t_enable held 10e-9] delays intervals
    set frequency [output_frequency]
    session::close_deck
    return [list [spread_ps $intervals] $frequency]
}

proc spread_ps {intervals} {
    return [format %.3f [expr {[meas::spread $intervals] * 1e12}]]
}

set rows {}
foreach seed $seeds {
    set row [dict create seed $seed]

    # trim at 27 C and 1.2 V
    set failed [catch {
        set here [prepare sample${seed}_27 $seed 27 $vdd]
        trim::write_deck [file join $here run.sp] [file join $here header.spice] $netlist \
            [dict create coarse_code $coarse medium_code $medium t_enable $t_enable]
        session::open_deck [file join $here run.sp] [file join $here run.log]
        lassign [trim::procedure $t_enable $step] intervals codes
        dict set row f27 [output_frequency]
        session::close_deck
        dict set row codes $codes
        dict set row 27 [spread_ps $intervals]
    } message]
    if {$failed} {
        catch {session::close_deck}
        dict set row codes {}
        dict set row 27 "failed: [lindex [split $message \n] 0]"
    }

    # the same codes at the other conditions
    foreach condition $conditions {
        lassign $condition key temp supply
        if {![llength [dict get $row codes]]} {
            dict set row $key "not run, no codes"
            dict set row near$key "not run, no codes"
            continue
        }
        set failed [catch {
            lassign [held sample${seed}_$key $seed $temp $supply [dict get $row codes] $coarse $medium] spread frequency
            dict set row $key "$spread at [format %.3f [expr {$frequency / 1e9}]] GHz"
            set units [expr {56 * $coarse + $medium + round(([dict get $row f27] - $frequency) / $medium_step)}]
            set units [expr {max(0, min(56 * 15 + 63, $units))}]
            set near_coarse [expr {min(15, $units / 56)}]
            set near_medium [expr {min(63, $units - 56 * $near_coarse)}]
            lassign [held sample${seed}_${key}_near $seed $temp $supply [dict get $row codes] $near_coarse $near_medium] spread frequency
            dict set row near$key "$spread at ($near_coarse,$near_medium), [format %.3f [expr {$frequency / 1e9}]] GHz"
        } message]
        if {$failed} {
            catch {session::close_deck}
            foreach name [list $key near$key] {
                if {![dict exists $row $name]} {
                    dict set row $name "failed: [lindex [split $message \n] 0]"
                }
            }
        }
        puts "sample $seed at $temp C and $supply V: [dict get $row $key], near the 27 C frequency: [dict get $row near$key]"
    }
    lappend rows $row
}

# the record
cd $root
set commit [exec git rev-parse --short HEAD]
set changed [expr {[string length [exec git status --porcelain --untracked-files=no]] ? ", with uncommitted changes" : ""}]
set lines [list "Trim over temperature and supply" "================================" "" \
    "Generated by ``benches/trim_temperature.tcl`` (``make trim_temperature``) on" \
    "commit $commit$changed, from runs of the whole DCO at tt with the ring core" \
    "extracted from its layout. Each sample is a fixed mismatch seed. The trim" \
    "codes are set at 27 C, 1.2 V and code ($coarse,$medium) by the procedure of the" \
    "spread bench, then kept at -20 C and 85 C (1.2 V) and at 1.08 V and 1.32 V" \
    "(27 C). There each sample runs twice, at code ($coarse,$medium) and at a code" \
    "estimated to give the 27 C, 1.2 V frequency again, as the calibration would." \
    "Spreads are those of the four rising-edge intervals of rf_out in ps, once the" \
    "path delays have settled, and a failed run is listed with its message. The" \
    "row limit is 5 ps." ""]

proc table {rows columns} {
    set lines [list ".. list-table::" "   :header-rows: 1" "" \
        "   * - seed" "     - codes (phases 0, 4, 8, 12)" "     - 27 C, 1.2 V"]
    foreach {key title} $columns {
        lappend lines "     - $title" "     - $title near the 27 C frequency"
    }
    foreach row $rows {
        set cells [list [dict get $row seed] \
            [expr {[llength [dict get $row codes]] ? [join [dict get $row codes] {, }] : {-}}] \
            [expr {[dict exists $row f27] ? "[dict get $row 27] at [format %.3f [expr {[dict get $row f27] / 1e9}]] GHz" : [dict get $row 27]}]]
        foreach {key title} $columns {
            lappend cells [dict get $row $key] [dict get $row near$key]
        }
        lappend lines "   * - [lindex $cells 0]"
        foreach cell [lrange $cells 1 end] {
            lappend lines "     - $cell"
        }
    }
    return $lines
}

lappend lines "Temperature" "-----------" "" {*}[table $rows {t-20 {-20 C} t85 {85 C}}] "" \
    "Supply" "------" "" {*}[table $rows {v1.08 {1.08 V} v1.32 {1.32 V}}]
set channel [open [file join $root doc trim_temperature.rst] w]
puts $channel [join $lines \n]
close $channel
puts "wrote doc/trim_temperature.rst"

# a failed run stays in the record and still fails the command
set failures 0
foreach row $rows {
    dict for {key value} $row {
        if {[string match "failed*" $value] || [string match "not run*" $value]} {
            incr failures
        }
    }
}
puts "trim_temperature_failures = $failures"
exit [expr {$failures > 0}]
