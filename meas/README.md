# meas

Tcl measurement package for the DCO benches (`package require meas 1.0`, namespace `meas`). Benches put this folder on `auto_path`, run ngspice through `meas::run_ngspice`, read the raw file and print figures as `name = value`. Every failure is a Tcl error with a plain message, so a bench that does not catch it exits non-zero instead of printing a zero.

| Command | Returns |
|---|---|
| `read_raw path ?-repeats error\|drop?` | dict with `title`, `plot`, `flags`, `names`, `points`, `data` (name to list of doubles) |
| `vector raw name` | one vector, name in any case, with or without `v(...)` |
| `value_at t v time` | linear interpolation at one time |
| `crossings t v level ?-rise\|-fall\|-both? ?-after T? ?-before T?` | interpolated crossing times, rising by default |
| `frequency t v level ?-after T? ?-before T? ?-min_edges N? ?-group G?` | mean frequency in Hz over rising edges, N defaults to 8; over whole groups of G intervals, G defaults to 1 |
| `intervals edges ?-reference T? ?-min_groups N?` | mean of each of the four combined-edge paths, N defaults to 4 |
| `spread values` | max minus min |
| `startup t diffs t_enable ?-min_swing V? ?-periods N?` | start-up time in seconds, defaults 0.1 V and 4 periods |
| `run_ngspice deck raw ?-log file? ?-timeout_s N?` | log text of a checked ngspice run |
| `tone t v f ?-after T?` | `{magnitude phase}` of one frequency over whole periods |

`read_raw` takes binary and ASCII files, and the last plot when a file holds several. Repeated variable names are an error, unless `-repeats drop` is given, which leaves every repeated name out (ngspice's noise summary names some flicker terms twice). Complex plots are read as their real part (the `flags` entry still says `complex`). A file that is missing or empty, a header that does not parse or whose variable count is wrong, data shorter than the point count, and values that are not finite numbers are all errors.

`-after` and `-before` bound a time window, so one record with stepped codes gives a frequency for each code. `crossings` fails when there is no crossing in the window, and `frequency` fails below its edge count, because a frequency from two or three edges of a ring that is still settling looks plausible and is wrong. The four combined-edge intervals of rf_out differ by several picoseconds even without mismatch, so the benches read rf_out with `-group 4`, over whole ring periods.

`intervals` takes rising edges of `comb` at or after the reference (an edge of the timing phase 0), labels interval n as path n mod 4 and averages whole groups of four only.

`startup` takes the 8 differences d_k = v(ph_k) − v(ph_k+8). A period runs between rising zero crossings of d_0, and it is good when each d_k crosses zero exactly once each way, the 16 crossings come in ring order (d_0 to d_7 rising, then d_0 to d_7 falling) and each d_k reaches ±min_swing. Only periods starting at or after `t_enable` count, so a second enable in the same record is timed by calling it again with the second enable time. The result is the start of the first run of good periods minus `t_enable`. A latched, common-mode or harmonic ring is an error.

`run_ngspice` deletes the raw file and the log first and runs `$MEAS_NGSPICE` (default `ngspice`) with `-b` in the current folder. The deck writes the raw file itself (`write` in its `.control` block), so `raw` must name the same file. The run fails on a non-zero exit, a timeout, a log line starting with `Error` or containing `simulation(s) aborted`, a missing raw file, or one older than the run.

```tcl
lappend auto_path [file join $root meas]
package require meas
meas::run_ngspice main.cir build/main.raw -log build/main.log
set raw [meas::read_raw build/main.raw]
set t [meas::vector $raw time]
puts "main_typical = [expr {[meas::frequency $t [meas::vector $raw rf_out] 0.6 -after 10e-9] / 1e9}]"
```

The tests are in `tests/meas_*.test` and run with `tclsh tests/all.tcl`.
