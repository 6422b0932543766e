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
                      en, coarse[3:0], medium[5:0] -+      8 stages,       ^ trim[15:0]                          (bench load)
                                                           8 restorers     +-- ro_clk = ph[1] (to the calibration prescaler)
```

This is the first release: every analog block is a first cut in transistors,
simulated from its schematic. Nothing is drawn yet.

## Results

Every figure below comes from the schematic (no layout is drawn yet), from one
of two runs of this release:

- run A: `signoff run signoff/dco.toml`, the whole configuration, on commit
  9439db5;
- run B: `signoff sim signoff/dco.toml main --corner tt` and
  `signoff sim signoff/dco.toml step --corner ss_cold`, after the main code was
  set to (12,51), the code that the tune bench of run A found for tt, and the
  step run was lengthened to hold 24 output edges at ss_cold.

| Row | Limit | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|---|
| main_typical, output at the typical code | 2.438 to 2.442 GHz | 2.4405 | | | B |
| power at 2.44 GHz | at most 4 mW | 2.98 | | | B |
| main_every_corner, after the secant search | 2.438 to 2.442 GHz | 2.4405 (12,51) | 2.4399 (15,56) | 2.4399 (9,23) | A |
| range_lowest_code, (0,0) | at most 2.402 GHz | 1.600 | 1.474 | 1.775 | A |
| range_highest_code, (15,63) | at least 2.480 GHz | 2.631 | **2.447, unmet** | 2.869 | A |
| medium_step at coarse 8 | 0.5 to 1.8 MHz | 1.129 | 1.066 | 1.197 | A, B (ss_cold) |
| supply_pushing | at most 80 MHz/V | **85.6, unmet** | **133.5, unmet** | 60.5 | A |
| startup | at most 20 ns | 0.28 | 0.32 | 0.24 (0.28 at -20 C) | A |
| dac_headroom at 1.08 V | at least 0.25 V | 0.337 | 0.257 | 0.432 | A |
| edge_spread, 10 mismatch samples | at most 5 ps | **3.4 to 20.2, unmet** | | | A |
| phase_noise (stretch, estimate from .noise) | at most -85 dBc/Hz | -68.9 | | | A |
| dac_compliance (project) | at least 0.99 | 0.9976 | 0.9985 | 0.9956 | A |
| kick_pair (project) | at least 0.5 | 0.887 | 0.867 | 0.871 | A |
| code_step (project) | at most 3 ns | 2.03 | 0.51 | 0.35 | A |
| restart (project) | at most 20 ns | 0.16 | 0.18 | 0.18 | A |

Rows not met, and the model and calibration rows that have no bench yet, stand
in `signoff/pending` with their reasons. The untrimmed edge spread in run A
was 18 to 32 ps. The phase-noise estimate is dominated by the DAC's own
current noise (129 pA/rtHz at 1 MHz). Run A took 17.6 minutes on 8 cores and
108 CPU-minutes in all; each bench's share is printed by
`tclsh benches/cpu_times.tcl` after a run. Under that load the main run (34 ns)
took 107 s, more than the 60 s per 25 ns that the plan budgets.

## Running it

| Command | What it does |
|---|---|
| `make sim` | The main job: the whole DCO at tt, started by enable, prints `f_out_ghz` and `power_mw` |
| `make test` | The tcltest suites of `meas/`, then `signoff run` on `signoff/dco.toml` |
| `make skewed` | The skewed-corner sweep (sf and fs, -20 and 85 C, 1.08 and 1.32 V, both extreme codes), recorded in `doc/skewed.rst` |

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45, xschem,
tclsh 8.6 with tcllib, and `signoff`, the sign-off command of this machine.
`signoff run` prints its verdict on its last line, and only `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending`, which lists every row and part not met or not built yet.

## Ports

| Port | Dir | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| iref | in | 20 uA reference, pushed into the pin |
| en | in | enable; low holds the ring latched on the base current |
| coarse[3:0] | in | coarse code, 56 medium steps a coarse step |
| medium[5:0] | in | medium code |
| trim[15:0] | in | edge trim, four 4-bit codes (mid code 8), see below |
| rf_out | out | 2.4 GHz output to the PA slices |
| ro_clk | out | restored ring phase 1, for the calibration prescaler |

## Edge trim

The four combined-edge intervals differ by the mismatch of their paths, which
shows up as spurs at fRF/4 and fRF/2. Each data phase has a 4-bit delay trim of
about 2 ps a step, with code 8 in the middle. It is set on a tester from the
DCO's pins alone:

1. With all trims at 8, measure the rising edges of rf_out with a
   time-interval analyser, triggered by the falling edge of ro_clk and
   delayed by 1/16 of its period. The next rf_out edge is the one timed by
   data phase 0, then phases 4, 8 and 12.
2. Average each of the four intervals over many cycles and turn them into
   edge errors (each edge against the mean edge).
3. Set each nibble to 8 minus its edge error over the trim step: trim[3:0]
   for the edge of phase 0, trim[7:4] for phase 4, trim[11:8] for phase 8 and
   trim[15:12] for phase 12.

The `spread` bench runs exactly this procedure on ten mismatch samples.

## Layout of the project

| Folder | Holds |
|---|---|
| xschem/ | leaf schematics and the project's xschemrc |
| spice/ | hand-written SPICE above the leaves |
| benches/ | ngspice decks, post scripts and command benches (Tcl) |
| meas/ | Tcl measurement package |
| signoff/ | `dco.toml`, the copy of the locked limits, `pending` |
| tests/ | tcltest suites, test inputs, planted faults |
| doc/ | design review, design notes, skewed-corner record |

Changes against the 40 nm design of "A 486 uW All-Digital Bluetooth Low Energy
Transmitter with Ring Oscillator Based ADPLL for IoT applications" (Section
III): the phase count is halved to 16, because a 51 ps stage is out of reach at
ss_cold within the DAC headroom; restorers are added, because the ring swings
only to vring; the combiner windows are rescaled to the 16-phase grid and
decoded once per branch from falling edges; a delay trim sits on each data
phase, because this process's matching at this power cannot hold the edge
spread alone.
