# trim_temperature (make trim_temperature): trims three mismatch samples at
# tt and 27 C, then measures their spread at -20 C and 85 C with the codes
# kept, at the main code and near the 27 C frequency, and writes
# doc/trim_temperature.rst
set benches [file dirname [file normalize [info script]]]
set root [file dirname $benches]
source [file join $benches trim_edges.tcl]

set kit [file join $env(PDK_ROOT) ihp-sg13g2]
set models [file join $kit libs.tech ngspice models]
set folder [file join $root build trim_temperature]
set seeds {1 2 3}
set temperatures {-20 85}
set vdd 1.2
set coarse [dict get [trim::main_code] coarse_code]
set medium [dict get [trim::main_code] medium_code]
set t_enable 6e-9
set step 1.33e-12

# In use, the calibration retunes the code at every start, so each
# temperature is also run at a code near the 27 C frequency, estimated from
# the medium step of about 1.13 MHz at tt (56 medium steps a coarse step).
set medium_step 1.13e6

# one run folder: start-up file, header with the sample's seed, cells
proc prepare {name seed temp} {
    global kit models folder root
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
    puts $header "* sample $seed at $temp C"
    foreach {library section} {cornerMOSlv.lib mos_tt_mismatch cornerMOShv.lib mos_tt_mismatch
                               cornerRES.lib res_typ_mismatch cornerCAP.lib cap_typ_mismatch
                               cornerHBT.lib hbt_typ_mismatch cornerDIO.lib dio_tt} {
        puts $header ".lib [file join $models $library] $section"
    }
    puts $header ".option seed=$seed method=gear reltol=1e-4 rshunt=1e11"
    puts $header ".temp $temp"
    puts $header ".param vdd=$::vdd"
    close $header
    set cells [open [file join $here cells.spice] w]
    puts $cells "* cells"
    foreach netlist [lsort [glob [file join $root build xschem *.spice]]] {
        puts $cells ".include $netlist"
    }
    puts $cells ".include [file join $kit libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]"
    close $cells
    set ::env(SPICE_USERINIT_DIR) $here
    set trim::raw_file [file join $here run.raw]
    cd $here
    return $here
}

# output frequency over the last 5 ns of the session's record
proc output_frequency {} {
    set raw [meas::read_raw $trim::raw_file]
    set after [expr {$session::time - 5e-9}]
    return [meas::frequency [meas::vector $raw time] [meas::vector $raw rf_out] [expr {$::vdd / 2}] -after $after]
}

# the codes held at one temperature and code: spread and frequency
proc held {name seed temp codes coarse medium} {
    global t_enable
    set here [prepare $name $seed $temp]
    lassign $codes code0 code4 code8 code12
    trim::write_deck [file join $here run.sp] [file join $here header.spice] [file join $here cells.spice] \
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

set trim::vdd $vdd
set rows {}
foreach seed $seeds {
    set row [dict create seed $seed]

    # trim at 27 C
    set failed [catch {
        set here [prepare sample${seed}_27 $seed 27]
        trim::write_deck [file join $here run.sp] [file join $here header.spice] [file join $here cells.spice] \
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

    # the same codes at the other temperatures
    foreach temp $temperatures {
        if {![llength [dict get $row codes]]} {
            dict set row $temp "not run, no codes"
            dict set row near$temp "not run, no codes"
            continue
        }
        set failed [catch {
            lassign [held sample${seed}_$temp $seed $temp [dict get $row codes] $coarse $medium] spread frequency
            dict set row $temp $spread
            dict set row f$temp [format %.3f [expr {$frequency / 1e9}]]
            set units [expr {56 * $coarse + $medium + round(([dict get $row f27] - $frequency) / $medium_step)}]
            set units [expr {max(0, min(56 * 15 + 63, $units))}]
            set near_coarse [expr {min(15, $units / 56)}]
            set near_medium [expr {min(63, $units - 56 * $near_coarse)}]
            lassign [held sample${seed}_${temp}_near $seed $temp [dict get $row codes] $near_coarse $near_medium] spread frequency
            dict set row near$temp "$spread at ($near_coarse,$near_medium), [format %.3f [expr {$frequency / 1e9}]] GHz"
        } message]
        if {$failed} {
            catch {session::close_deck}
            foreach key [list $temp near$temp] {
                if {![dict exists $row $key]} {
                    dict set row $key "failed: [lindex [split $message \n] 0]"
                }
            }
        }
        puts "sample $seed at $temp C: [dict get $row $temp], near the 27 C frequency: [dict get $row near$temp]"
    }
    lappend rows $row
}

# the record
cd $root
set commit [exec git rev-parse --short HEAD]
set changed [expr {[string length [exec git status --porcelain --untracked-files=no]] ? ", with uncommitted changes" : ""}]
set lines [list "Trim over temperature" "=====================" "" \
    "Generated by ``benches/trim_temperature.tcl`` (``make trim_temperature``) on" \
    "commit $commit$changed, from schematic runs of the whole DCO at tt and 1.2 V." \
    "Each sample is a fixed mismatch seed. The trim codes are set at 27 C and code" \
    "($coarse,$medium) by the procedure of the spread bench, then kept at -20 C and" \
    "85 C. There each sample runs twice, at code ($coarse,$medium) and at a code" \
    "estimated to give the 27 C frequency again, as the calibration would. Spreads" \
    "are those of the four rising-edge intervals of rf_out in ps, once the path" \
    "delays have settled, and a failed run is listed with its message. The row" \
    "limit is 5 ps." "" \
    ".. list-table::" "   :header-rows: 1" "" \
    "   * - seed" "     - codes (phases 0, 4, 8, 12)" "     - 27 C" \
    "     - -20 C" "     - -20 C near the 27 C frequency" \
    "     - 85 C" "     - 85 C near the 27 C frequency"]
foreach row $rows {
    set cells [list [dict get $row seed] \
        [expr {[llength [dict get $row codes]] ? [join [dict get $row codes] {, }] : {-}}] \
        [expr {[dict exists $row f27] ? "[dict get $row 27] at [format %.3f [expr {[dict get $row f27] / 1e9}]] GHz" : [dict get $row 27]}]]
    foreach temp $temperatures {
        lappend cells [expr {[dict exists $row f$temp] ? "[dict get $row $temp] at [dict get $row f$temp] GHz" : [dict get $row $temp]}] \
            [dict get $row near$temp]
    }
    lappend lines "   * - [lindex $cells 0]"
    foreach cell [lrange $cells 1 end] {
        lappend lines "     - $cell"
    }
}
set channel [open [file join $root doc trim_temperature.rst] w]
puts $channel [join $lines \n]
close $channel
puts "wrote doc/trim_temperature.rst"
