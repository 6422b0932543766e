# ticking-ring

A 2.4 GHz ring DCO for the advertising transmitter of a BLE sensor node, on IHP
SG13G2 with sg13_lv devices. A cascode current-steering DAC feeds the supply
node of an 8-stage pseudo-differential ring that runs at a quarter of the
output frequency (about 610 MHz). DCVS restorers lift the ring's 16 low-swing
phases to the full rail, and a windowed edge combiner builds four output edges
per ring period, so the output covers 2.402 to 2.480 GHz. A coarse-then-medium
code search against a 37.5 MHz reference picks the code (that logic is not
built yet).

```
 iref 20uA -> dco_bias -vbp,vbc (RC)-> dco_dac --vring--> ring_core --ph[15:0]--> edge_combiner -> rf_buffer -> rf_out -> 8 x pa_slice_load
                      en, coarse[3:0], medium[5:0] -+      8 stages,       ^ trim[23:0]                          (bench load)
                                                           8 restorers     +-- ph[1] -> clock_buffer -> ro_clk (to the calibration prescaler)
```

![Drawn ring core](doc/ring_core.png)

The ring core (eight stages, the kick and the eight restorers) is drawn by
`layout/ring_core.tcl` (81.0 by 44.2 um, picture above, made by `make plot`
from the GDS). Every bench simulates it extracted from that layout, with the
other blocks from their schematics. The stages sit in two facing rows, folded
so that every stage-to-stage wire, the end cross included, is 12.9 um long,
with each restorer beside its stage and dummy stages at the row ends. Each
output spine drops straight onto its restorer's input pair, and all 16
phase wires to the top edge are 42.9 um long. Each restorer is drawn
mirror-symmetric about its own centre line, so each of its nodes carries
the same wire as its twin.

## Results

Every transistor figure below comes from run V, `.ci/run` on a clean clone of
commit 86fb5a1 with an empty HOME and nothing beside it: `signoff run` on
`signoff/ring_core.toml` and `signoff/dco.toml`. The ring core is extracted
from its layout in every bench, and the bias, DAC, combiner and buffer are
simulated from their schematics, so "extracted core" in the table means
exactly that. Codes found by the search stand beside their frequencies.

Frequencies, power, pushing and the headroom are read once the bias has
settled. A rising edge of en kicks the cascode bias, which takes about
200 ns to recover, so these benches keep en high from the DC point and
release the ring from the state that the kicks leave, with vring at its
running value (`benches/settled.sp`). They read rf_out over whole ring
periods from 12 ns into the run. The start-up rows are timed from a rising
edge of en.

| Row | Limit | tt | ss_cold | ff_hot | Netlist | Note |
|---|---|---|---|---|---|---|
| main_typical, output at (13,56) | 2.438 to 2.442 GHz | 2.4400 |  |  | extracted core |  |
| main_settled (project), 22 to 32 ns into the main record | 2.438 to 2.442 GHz | 2.4400 |  |  | extracted core |  |
| power at 2.44 GHz | at most 4 mW | 3.91 |  |  | extracted core |  |
| main_every_corner, after the search | 2.438 to 2.442 GHz | 2.4400 (13,56) | 2.3836 (15,63) | 2.4398 (10,11) | extracted core | ss_cold unmet |
| range_lowest_code, (0,0) | at most 2.402 GHz | 1.538 | 1.404 | 1.724 | extracted core |  |
| range_highest_code, (15,63) | at least 2.480 GHz | 2.566 | 2.384 | 2.820 | extracted core | ss_cold unmet |
| medium_step at coarse 8 | 0.5 to 1.8 MHz | 1.130 | 1.085 | 1.201 | extracted core |  |
| supply_pushing, at the searched code | at most 80 MHz/V | 16.2 | 26.8 | 16.8 | extracted core | ss_cold at (15,63) |
| startup | at most 20 ns | 0.29 | 0.33 | 0.25 | extracted core | ff_hot at -20 C: 0.29 |
| dac_headroom at 1.08 V | at least 0.25 V | 0.336 | 0.256 | 0.430 | extracted core |  |
| edge_spread, 10 mismatch samples | at most 5 ps | 0.41 to 1.41 |  |  | extracted core |  |
| edge_spread_corners (project), 10 mismatch samples at the searched code | at most 5 ps |  | 0.53 to 1.67 | 0.15 to 2.23 | extracted core | ff_hot: two samples with paths at codes 0 and 63; ss_cold samples 11 to 15 of the same bench 0.61 to 1.11 |
| full_rate_mismatch (project), 15 mismatch samples at (15,63), every trim code at mid and after the trim | 4 edges a ring period |  | 4 |  | extracted core |  |
| phase_noise (stretch, estimate from .noise) | at most -85 dBc/Hz | -86.9 |  |  | extracted core | gain from two runs |
| dac_compliance (project) | at least 0.99 | 0.9980 | 0.9987 | 0.9964 | extracted core |  |
| trim_ends_full_rate (project) | 4 edges a ring period | 4 | 4 | 4 | extracted core | (15,63), every trim code at 0 and at 63 |
| kick_pair (project) | at least 0.5 | 0.882 | 0.858 | 0.867 | extracted core |  |
| code_step (project) | at most 3 ns | 2.64 | 1.20 | 0.73 | extracted core |  |
| restart (project) | at most 20 ns | 1.22 | 0.20 | 0.21 | extracted core |  |
| powerup_start (project) | at most 20 ns | 0.34 | 0.37 | 0.29 | extracted core |  |
| bias_settling (project) | at most 40 us | 21.1 | 27.8 | 13.9 | extracted core |  |
| code_step_count (project) | at most 1 count | 0.23 | 0.54 | 0.18 | schematic | bias and DAC alone |
| ring_core startup, core alone on 250 uA | at most 20 ns | 0.26 | 0.29 | 0.21 | extracted core | ring bench, 369.7 MHz at ss_cold |
| phase_rise_skew (project, ring core) | at most 12 ps | 7.5 | 9.2 | 7.6 | extracted core | no mismatch |
| phase_fall_skew (project, ring core) | at most 12 ps | 6.7 | 7.7 | 7.2 | extracted core | no mismatch |

Rows not met stand in `signoff/pending` with their reasons, and so do the
model, calibration and flow rows that have no bench yet. The slow corner is
still the open problem: at ss_cold the highest code gives 2.384 GHz with vring
at the 0.82 V that the DAC headroom allows, so neither 2.44 GHz nor 2.48 GHz
is reachable there. Four attempts and what limits the ring are in the design
notes and in `signoff/pending`; most of a ring node's load is device charge,
not wire. The edge trim meets the edge-spread row at tt, ss_cold and ff_hot
(project row `edge_spread_corners`). At ss_cold and (15,63) all fifteen
mismatch samples of `full_rate_mismatch` keep four rising rf_out edges a
ring period with every trim code at mid and after the trim, but the
combined node has little margin there on either side (design notes, "Lost
output edge at ss_cold"). The falling edges are not trimmed yet (review
case SR2), and the trim's range is short at ff_hot: on samples 4
and 9 two paths end at codes 0 and 63, and seed 46, beyond the row's ten
samples, keeps 10.58 ps (a single run of the spread bench outside signoff on
commit d817403, extracted core). Three longer ranges that were tried broke
ss_cold (design notes, "Trim range extensions at the corners").

The drawn core alone (`signoff/ring_core.toml`) is DRC clean and LVS matched
in run V, starts within 0.3 ns at every corner on the ring bench, and its
planted layout fault (two phase outputs of each odd restorer swapped) is
caught by LVS. The planted circuit fault `no_kick` is caught by `kick_pair` in
the same run. Run V ended in SIGNOFF PASS for the core and SIGNOFF OPEN for
the DCO, in 84.8 minutes on 8 cores and 615.6 CPU-minutes. Run W, on commit
f17b88b, which only puts the project rows with long runs of their own first,
gave the same figures in 67.3 minutes and 503.4 CPU-minutes. Both are over
the CI budget of "Ring DCO architecture", section Benches
(`signoff/pending`, ci_budget). The machine ran slowly during both: the
benches that the shorter runs left as they were (main, step and headroom)
took 1.8 to 2.1 times as long as in run S, an earlier whole run on the same
machine.

## Running it

| Command | What it does |
|---|---|
| `make sim` | The main job: the whole DCO at tt from a settled start, prints `f_out_ghz` and `power_mw` |
| `make` | Netlists of the schematics, and the drawn core's GDS and LVS netlist (`make layout`) |
| `make test` | The tcltest suites of `meas/`, then `signoff run` on `signoff/dco.toml` with `signoff run` on `signoff/ring_core.toml` beside it, whose report follows the DCO's |
| `make skewed` | The crossed-corner sweep (sf and fs at -20 and 85 C and 1.08 and 1.32 V, ss with bcs and ff with wcs passives, both extreme codes), recorded in `doc/skewed.rst` |
| `make trim_temperature` | Trim codes of six mismatch samples set at 27 C and 1.2 V and kept at -20 and 85 C and at 1.08 and 1.32 V, recorded in `doc/trim_temperature.rst` |
| `make plot` | The picture of the drawn core, `doc/ring_core.png`, from the GDS by KLayout's Python (`layout/plot.py`) |

Two command benches are not in `signoff/dco.toml` and run through a
configuration of one's own that lists them like the `spread` bench:
`benches/trim_step.tcl` measures the trim bank's step at every code without
mismatch, and `benches/trim_split.tcl` splits one mismatch sample's edge
errors into ring, restorer and combiner shares.

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45, xschem,
Magic, Netgen, KLayout, tclsh 8.6 with tcllib, and `signoff`, the sign-off
command of this machine (it runs DRC, LVS and the extraction of the drawn
core). `make plot` also needs `$PYTHON_EXE` with the klayout module.
`signoff run` prints its verdict on its last line, and only `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending`, which lists every row and part not met or not built yet.

## Ports

| Port | Dir | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| iref | in | 20 uA reference, pushed into the pin. The DCO's codes and figures in this README are taken with a 20 uA source that has 20 MOhm in parallel from vdd, which puts slightly more than 20 uA into the pin, and the output at a fixed code follows the reference current |
| en | in | enable. Hold it low while vdd rises and until the bias has settled (the powerup bench raises it 230 us after its ramp). Low holds the ring latched on the base current. The ring starts only from a rising edge: with en high through power-up it can rest latched with every complementary pair equal, and it does not start until en is pulsed low |
| coarse[3:0] | in | coarse code, 56 medium steps a coarse step |
| medium[5:0] | in | medium code |
| trim[23:0] | in | edge trim, four 6-bit codes (mid code 32), see below |
| rf_out | out | 2.4 GHz output to the PA slices |
| ro_clk | out | restored ring phase 1 through a two-inverter buffer, for the calibration prescaler |

## Edge trim

The four combined-edge intervals differ by the mismatch of their paths, most
of it in the restorers' input pairs, and the difference shows up as spurs at
fRF/4 and fRF/2. Each data phase therefore has a 6-bit delay trim, a bank of
63 switched MOS capacitors on the output of its data inverter, with code 32
in the middle.

| Bits | Trims the edge of |
|---|---|
| trim[5:0] | data phase 0 |
| trim[11:6] | data phase 4 |
| trim[17:12] | data phase 8 |
| trim[23:18] | data phase 12 |

The codes are set once, on a tester, from the DCO's pins alone:

1. With every code at 32, time the rising edges of rf_out against the falling
   edges of ro_clk with a time-interval analyser, and average over many ring
   periods. Place the four slot boundaries of the ring period half a quarter
   period away from the mean position of the edges, so that every edge sits
   in the middle of its slot whatever the paths' latency and ro_clk's buffer
   delay. An edge within an eighth of a quarter period of a boundary is
   refused, and so is a ring period between two boundaries that does not
   hold four edges. A part whose rf_out loses an edge in any ring period
   (fewer than four rising edges a period) can't be trimmed and is
   rejected.
2. Move path 0's code by 16 and measure again: the slot whose edge moves is
   path 0's, and the next three slots belong to phases 4, 8 and 12. Each
   edge's time in its slot is the delay of its path, and path 0's change
   over the 16 codes gives the part's step at its corner.
3. Move each code by the difference between a common target and its path
   delay, divided by that step. The target is searched within one step of
   the mean delay for the rounding that leaves the smallest spread of
   intervals. If a path cannot reach the mean, the search moves to the
   nearest delay that every path reaches with two codes to spare.
4. Measure again. Each path's own step is its change in delay over its change
   in code. A path whose code did not move takes the mean step of the others.
5. Correct once more from the second measurement with those steps, measure
   again, correct a third time from that measurement, and keep the codes. A
   correction that leaves every code as it is ends the procedure there.

A later edge needs a lower code. The `spread` bench runs exactly this
procedure on ten mismatch samples at tt and ff_hot and fifteen at ss_cold,
at the code that the search gives at that corner, inside one simulation per
sample from a settled start, and counts rf_out's rising edges a ring period
with every code at mid and after the trim,
and `make trim_temperature` keeps the codes of six samples at -20 C, 85 C,
1.08 V and 1.32 V and writes the record in `doc/trim_temperature.rst`. The
bank's step and linearity come from `benches/trim_step.tcl`, which sweeps
every code on every path (tt, no mismatch, extracted core, run on commit
c657d90 before the restorers were redrawn):

| Figure | Value |
|---|---|
| mean step | 1.12 ps |
| largest and smallest single step | 1.37 and 0.89 ps |
| range, code 0 to 63, smallest path | 69.9 ps |
| INL, against the end-point line | 2.24 LSB |
| DNL | 0.23 LSB |

The step is largest at low codes, because a later data edge trips the branch
gate earlier in its swing. The untrimmed edge error has a sigma of 9.6 ps at
tt and 11.7 ps at ff_hot, where the step shrinks to 0.89 ps on average, so the
range covers about +-3.3 sigma at tt and +-2.3 sigma at ff_hot rather than the
+-4 sigma asked for; seed 46 at ff_hot is beyond it (see Results). A longer
range needs a combined node whose pulse does not shrink with the data path's
delay (see the design review, SR1): a seventh bit, with or without a bank that
delays the hand-over along with it, broke ss_cold.

The edge errors move with the ring's swing and the bank's step with vdd, so
the codes hold best at the temperature and supply where they were set. The
committed trim record (commit c657d90, three samples, made before the
restorers were redrawn) holds the 27 C codes within 4.9 ps at -20 C and
4.6 ps at 85 C, but leaves 7.4 to 13.9 ps at 1.08 V (review case CR3).

## Layout of the project

| Folder | Holds |
|---|---|
| xschem/ | leaf schematics and the project's xschemrc |
| layout/ | Magic script of the drawn ring core, and the script of its picture |
| spice/ | hand-written SPICE above the leaves |
| benches/ | ngspice decks, post scripts and command benches (Tcl) |
| meas/ | Tcl measurement package |
| signoff/ | `dco.toml`, `ring_core.toml`, the copies of the locked limits, `pending` |
| tests/ | tcltest suites, test inputs, planted faults |
| doc/ | design review, design notes, the crossed-corner and trim records, the core's picture |

Changes against the 40 nm design of "A 486 uW All-Digital Bluetooth Low Energy
Transmitter with Ring Oscillator Based ADPLL for IoT applications" (Section
III): the phase count is halved to 16, because a 51 ps stage is out of reach at
ss_cold within the DAC headroom; restorers are added, because the ring swings
only to vring; the combiner windows are rescaled to the 16-phase grid and
each is built from two neighbouring restored phases, because the restored
phases are short pulses at the top of the band; a 6-bit delay trim follows
each data phase's inverter, because this process's matching at this power
cannot hold the edge spread alone.
