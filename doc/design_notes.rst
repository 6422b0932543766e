Design notes
============

Each design failure met on the way, with its cause and the fix. Unless a
section names another run, its figures come from single ngspice runs of the
block or of the whole DCO on the schematic, made while the fix was found; CI
does not repeat them.

Ring too slow at ss_cold
------------------------
The first stage (latch a quarter of the inverter, p/n 2) ran at 574 MHz at
ss_cold with 470 uA, where vring was already 0.83 V. The latch fights every
transition, and at 0.83 V the cold PMOS is weak. The latch went down to one
twelfth of the inverter, p/n to 1.3, and the dummy kick drains to 1.2 um,
which gave 631 MHz (2.52 GHz out) at the same current and vring.

Restorer failed to flip at ff, -20 C
------------------------------------
A DCVS with long, weak cross-coupled PMOS loads (0.3/0.5 um) did not flip at
ff, -20 C and vring 0.62 V once its input pair was cut by 30% and its loads
made 30% stronger, and its rising edge took 850 ps at ss_cold. The loads are
now fed through PMOS gated by the low-swing inputs, which leaves them only
vdd - vring of drive while their side is pulled down. That restorer flips at
the skewed point and rises in 440 ps at ss_cold.

Restored phases at 24% duty closed the windows
----------------------------------------------
The restorer's rising edge lags its falling edge by one to two phase steps,
so the restored phases ran at 24% duty at tt. Windows built from two phases
being high together never opened. The windows are now decoded from falling
edges only (from the fall of ph(4j+6) to the fall of ph(4j+10)), and the
combiner is timed by falling edges throughout.

Combiner too slow at ss_cold
----------------------------
The first combiner stacked three devices in each branch (two window devices
and the data device), and at ss_cold its shared node never completed a swing
at 2.48 GHz. The window is now decoded once per branch (``window_gate``), so
each branch stacks two devices. The decode delay then ate the low half of the
node pulse at ss_cold, so the data phases pass through an inverter pair
(``data_delay``) whose delay matches the decode. The first inverter after the
node has a low threshold, because the node rises slower than it falls.

Combiner node short of full swing at ss_cold
--------------------------------------------
With two-device branches the shared node still reached only 0.89 V at ss_cold
and 2.52 GHz, and rf_out 0.80 V, because the four branches' PMOS drains load
the node. The branch PMOS went to four fingers (the same 8 um) and the NMOS
from 4 to 3 um, which gives rf_out its full swing there.

Trim step too small
-------------------
The first trim bank (0.3/0.28 um capacitors, about 0.7 fF a step) gave
0.9 ps a step behind the restorer's 1.6/3.2 um output stage, so its range
covered less than the untrimmed spread of the first mismatch samples (16 and
29 ps). The capacitors went to 0.7 um length.

DC operating point failed with the ring kicked
----------------------------------------------
ngspice found no DC point for the whole DCO with ``en`` low, and its
transient fallback (10 us by default) left the bias filter 20 mV off. Three
causes were found. The kicked stage 7 pair rests low-low, so its restorer had
both inputs low and its cross-coupled PMOS pair floated. Series stacks that
are off at DC (code gates, combiner branches) left inner nodes with no path.
And the bench's ideal 20 uA reference drove ``iref`` to hundreds of volts
inside the DC search. The restorer got weak cross-coupled NMOS keepers, the
bench reference now stops at its own supply like a real one, and the benches
add 100 GOhm from every node to ground. Even so, the DC point with the ring
latched converged only at some codes and corners, while the DC point with
``en`` high (the ring resting balanced) converged at every code and corner
tried. The benches therefore take their DC point with ``en`` high, pull ``en``
low at 0.1 ns so that the kicks latch the ring within about 1 ns, and enable
at 6 ns. The kicked pair and the idle current are measured just before
enable, once the supply current has settled. This departs from starting at a
DC point with ``en`` low.

Bias kicked by the benches' own start
-------------------------------------
With the DC point taken with ``en`` high, the balanced ring drew so little
current that vring rose to 1.03 V at ss_cold, the DAC went into triode, and
when vring fell after ``en`` went low the DAC's gate capacitance pulled the
filtered cascode bias away. The filter takes 27 us to recover, so every
later figure carried the error: at ss_cold and code (15,63) the output read
2.65 GHz against 2.38 GHz from a clean start, and 2.44 GHz at tt came out
1.2% high. vring is now held at 0.6 V for the DC point only. The same
coupling acts in the chip whenever vring swings while the DAC is in triode,
which the headroom row keeps from happening in operation.

Ring too slow for the top of the band at ss_cold
------------------------------------------------
From a clean start the ring reaches only 2.447 GHz at code (15,63) at
ss_cold, where vring is 0.823 V (run A of the README), so
``range_highest_code`` misses 2.48 GHz there and stays on the pending list. The stage would need about 3% more
speed at 0.83 V, which the latch, restorer and kick loads do not leave in this
first cut.

Bias filter leakage
-------------------
With a 3 MOhm filter resistor the gate leakage of the DAC and of the filter's
own MOS capacitance dropped 5 to 13 mV across it, the replica had been cut to
75 units to make up for it, and the filter took 60 us to settle. The resistor
went to 0.9 MOhm with half again as much capacitance (pole near 5 kHz), and
the replica back to 80 units.

Single kick left every pair in common mode
------------------------------------------
With one kick holding p0 low, the inverters settle every complementary pair
equal, the state the kick is meant to prevent. A second kick holds p15 (the
stage 7 p output) low. Low-side kicks alone can never leave every pair
antiphase, so the stage 7 pair rests low-low and its own inverter resolves it
on enable. A high-side kick on p8 would have to beat the 8 um ring NMOS, and
its dummy drains on all 16 nodes would cost more than 10% of ring speed.

Phase-noise estimate read the bench's own resistor
--------------------------------------------------
The noise bench turned the DAC current into a voltage with a 1 Ohm sense
resistor, whose thermal noise sqrt(4kT/R) is 129 pA/rtHz. That was the whole
"DAC current noise" of the first release. The bench now senses the current
with a current-controlled voltage source, which is noiseless, and lists each
device group's share from ngspice's noise summary. At tt the DAC's unit
sources then give 12.8 of 14.2 pA/rtHz and the filter resistors 5.7, and the
estimate comes to -82.7 dBc/Hz (CI run of commit c4f9242, extracted core).

One device per finger is slower than one device with ng
-------------------------------------------------------
Magic extracts every finger as a device of its own, and the kit divides a
device's outer fringe capacitance by ``ng``. An 8 um NMOS at ss_cold showed
7.9 fF of gate charge written with ng=4 and 10.3 fF written as four 2 um
devices. Written the way the layout extracts, the first release's ring ran at
526 MHz instead of 619 MHz alone at ss_cold and 455 uA, so its 2.447 GHz at
(15,63) was optimistic. The schematics are now written one instance per
finger, and the loads on a ring node were cut (latch 0.45/0.3 um, restorer
input 2 x 0.8 um, its supply and load PMOS 0.48 um), which gave 566 MHz on the
schematic. The extracted core, whose devices carry pre_layout=0 and less gate
charge, ran at 580.3 MHz and vring 0.825 V in the same bench (ring bench at
455 uA, ss_cold). The output at (15,63) is then about 2.32 GHz at ss_cold,
short of 2.48 GHz.

A third pass on the extracted core cut the restorer's load on the ring node
(input 2 x 0.65 um, supply and load PMOS 0.4 um, output NMOS 2 x 0.85 um to
keep its falling edge), which gave 585.8 MHz (ring bench, ss_cold, 455 uA).
Narrower inverters push vring over 0.83 V, because at a fixed current vring is
set by the inverters' drive, and the latch at 0.3 um once broke the code-step
row at tt. Editing the extracted netlist showed where the rest sits: about
13 fF of each node's 52 fF is wiring, 7.6 fF of it to the supplies. Halving
that coupling alone gives about 627 MHz, and halving all ring-node wiring
about 665 MHz, so the next step is the drawing, not the sizes.

The third pass and the track reordering below were taken back. On the whole
DCO (CI run of commit 6f4585e) rf_out stopped at (15,63) at ss_cold, one
spread sample's untrimmed error ran past the trim range and left 31.4 ps, and
the code-step row failed at tt (30 ns without seven good periods). The
combiner's node already peaked at only 0.82 V at ss_cold and 2.27 GHz, so it,
and not only the ring, limits the top of the band at the slow corner. The
restorer and the layout are back to the second pass.

A smaller kick let the ring latch in common mode
------------------------------------------------
With the kick and its dummies at 0.8 um, the ring alone at ss_cold and
1.18 V, with 459 uA through the kicks while en was low, ended with every pair
equal and vring at 0.92 V. The kick went back to 1.2 um.

DAC current followed the supply through the bias copies
-------------------------------------------------------
The DAC current moved 6 to 8 %/V with vdd at a fixed vring, which was most of
the first release's pushing. The NMOS copy that feeds the vbp replica had its
drain on a node that follows vdd. The copies now use 4 um long devices and the
vbp copy has an NMOS cascode. A first cascode with its gate at iref pushed the
copy into triode (5% less current), and one fed from vbp allowed a state with
no current, so its gate now comes from a diode fed by the vbc branch. The DAC
current then moves 1.1 to 2.4 %/V.

Pushing read before vring had settled
-------------------------------------
vring settles with a time constant of about 3 ns after enable. At ss_cold the
same two runs read +94 MHz/V over 14 to 24 ns and +19 MHz/V over 26 to 40 ns.
The tune bench now reads its clean runs from 16 ns after enable.

Code step kicked the cascode bias
---------------------------------
Switching coarse bit 3 on moved vbc by about 4 mV through the cascodes'
gate-drain capacitance, and the 0.9 MOhm filter let it recover with a 13 to
21 us time constant. In a DAC-alone transient over 100 us, with the output
taken as proportional to the DAC current, the first calibration window after
the step lost 3.9 counts at tt and 9.8 at ss_cold. The vbc filter resistor
is now about 30 kOhm, which leaves -0.25 and -1.24 counts. The 27 us filter
now acts on vbp alone. The DAC current noise at 1 MHz moved from 13.64 to
13.73 pA/rtHz.

Code step kicked the bias lines, second pass
--------------------------------------------
``benches/dac_step.sp`` (row ``code_step_count``) switches coarse bit 3 on,
from (0,0) to (8,0), on the bias and DAC alone. vring is held at the whole
DCO's running value at each code (0.741 and 0.785 V at ss_cold) and ramps
between them over 3 ns, and the output frequency is taken as proportional to
the DAC current. With the 30 kOhm vbc resistor of the first pass the first
calibration window lost 0.60, 1.58 and 0.34 counts at tt, ss_cold and ff_hot
(single runs on the schematic bias and DAC). Held at one vring value, ss_cold
lost 0.95 counts, so vring's own step, which moves every ring-side cascode
drain, carries about 40% of the kick.

The kick reaches the current along two paths. The cascodes' gate-drain
capacitance puts charge on vbc. The cascode sources follow vbc while it is
kicked, and move for good by about 1/75 of their drain step because of the
cascodes' finite gain, and the sources' gate-drain capacitance passes that on
to vbp. The count error that a charge leaves over a window much longer than
the filter is the charge times the DC resistance behind the node, whatever
the capacitance, so the 0.9 MOhm vbp filter held most of it (38 ppm still at
the end of the window at ss_cold). In the bench, dumping into an ideal source
at vring left 1.25 counts at ss_cold, and shorting the vbc resistor left 1.29.

The vbp filter is now 0.24 MOhm into about 92 pF (MC1 at 804 fingers, pole
near 7 kHz), the vbc resistor about 3.5 kOhm, and the unit sources and their
replica 0.7/1.4 um. Gate leakage through R1 sets vbp (2.7 mV at tt) and with
it the DAC current, so MC1's count keeps the DAC current at tt within 1 ppm.
It moves by -0.06% at ss_cold and -0.002% at ff_hot. The window now loses
0.23, 0.54 and 0.18 counts, of which 0.13 to 0.16 is the switching edge
itself. The bias settles in 21, 28 and 14 us, compliance and headroom hold,
and the DAC current moves 0.9, 2.1 and 0.8 %/V with vdd at a fixed vring
(single-bench runs on branch commits 9581f0f and e42bc3f, core of commit
fab841d).

The same kick acts at the benches' own start, where vring rises from the
0.6 V of the DC point. Over 22 to 36 ns the DAC current was 0.64% below its
settled value and is now 0.39% below, so the 36 ns runs read about 5 MHz
higher at the same code and the main code moved down. At (15,63) at ss_cold
the frequency falls with vdd, because the ring's own slope dominates there,
and the smaller DAC slope now offsets less of it: supply_pushing read 163.8
against 86.1 MHz/V there, while at (12,32) it went from 73.3 to 29.8 MHz/V.

The unit sources' 12.8 pA/rtHz at 1 MHz were 10.6 channel thermal, 5.5
flicker and 4.6 induced gate noise. Twice the source area halves the flicker
power, and with the lower filter resistance the total went from 14.24 to
13.15 pA/rtHz at (14,60). Four times the area gave 12.5 pA but 0.74 counts at
ss_cold. The thermal part alone limits the estimate to about -85.0 dBc/Hz at
this overdrive.

Data phases straight onto the branches
--------------------------------------
To shorten the data paths each restored data phase drove its branch directly,
with the windows one phase step earlier. The node then stayed high for only
one phase step and one gate after the data edge. At tt with every trim code at
31 it peaked at 0.92 V and rf_out swung 0.20 V, and at sf, 85 C, 1.08 V and
(15,63) rf_out did not switch. The decode delay grows with the gate delay
while the phase step is set by the frequency, so only a data delay made of
gates keeps the high and low times equal. The windows and the data delay went
back to the first release's arrangement.

Combined node short of swing at sf, 85 C and 1.08 V
---------------------------------------------------
At sf, 85 C, 1.08 V and (15,63) rf_out swung 0.69 V. The slow NMOS sets two
edges there: the node's fall at the hand-over and the falling data edge onto
the branch gates. Widening only the branch NMOS loaded the data delay, and the
node then peaked at 0.85 V. The data delay's output NMOS is now 6 um, the
branch NMOS pair 4 um, the window NAND's NMOS 6 um and the sense inverter's
NMOS 3 um, and rf_out swings 1.15 V there.

Trim steps not binary
---------------------
The first 5-bit bank drove every bit with the same small inverter. A bit
with more capacitors sees more channel charge on its own switched node, so its
step from code 15 to 16 was 2.1 LSB. Both drivers now grow with the weight,
and the bank measures 0.08 LSB DNL and 0.37 LSB INL (tt, no mismatch).

Trim set at 27 C drifts at 85 C
-------------------------------
With the codes set at 27 C, two of three samples spread 6.8 and 6.6 ps at
85 C at the same code, and one still 5.4 ps near the 27 C frequency. The
restorer's error grows with the ring's swing and with temperature, and the trim
cancels it at one point only. The restorer error was not made smaller. With
the bank on the data inverter's output and the main code at (14,14), the same
record (commit 2ca698e, ring core from its schematic) shows at most 4.6 ps at
-20 C and 4.2 ps at 85 C at the same code, and 3.3 ps near the 27 C
frequency. The bank's step now follows vdd more than temperature, so the
supply is the larger risk (review case CR3).

Layout of the ring core
-----------------------
The first drawing carried 18 to 21 fF of wiring on each ring node, 6.2 fF of
it between p0 and p8, and the extracted ring ran at 355 MHz against 445 MHz on
the schematic (ring bench, tt, 250 uA). Complementary nodes were pulled apart,
the outputs moved to the middle of the stage, the vring plate under the
channel was removed and the drain bars shortened, which gave 13 to 15 fF. A
keeper's gate contact sat 0.16 um from its diffusion contact (M1.b) and got its
own poly contact. Stale Magic cell files once gave an empty GDS, so the script
saves none. A fold landed on its own pin and another shorted p15 to p8, so the
folds now pick a side with clearance.

After the third sizing pass the stage's gate tracks were reordered so that an
inverter's output no longer runs next to its own input, which swings the other
way and so counts its coupling about twice, and in the restorer the in-phase
output now separates the two inputs. That cut each ring node's coupling to
opposite-swinging nodes and gave 592.8 MHz against 585.8 MHz (ring bench,
ss_cold, 455 uA, extracted). Two other orders were tried and dropped: one
raised the coupling between complementary nodes from 1.42 to 1.47 fF, the
other coupled the restorer's inputs to its internal nodes (0.24 to 0.79 fF).
The coupling to the supplies did not move, because it scales with wire length
(about 90 um a node), so halving it needs a new floorplan.

Ring nodes carry most of their load inside the stage
-----------------------------------------------------
A fourth attempt at the slow corner redrew the core's floorplan with the
sizes unchanged. The restorer's two output inverters moved to the end of its
rows, so its input pair sits right under the stage's output spines and each
spine drops straight onto the restorer's gates, and the gate channels came
down by 0.8 um. A ring node now carries 76 um of wire instead of 86 um and
12.0 fF of wiring instead of 13.0 fF, 7.3 fF of it to the supplies. Every ring
wire is still 12.13 um and every phase wire 42.52 um.

.. list-table::
   :header-rows: 1

   * - ring bench, extracted core
     - commit fab841d
     - commit 8775429
   * - ss_cold, 455 uA: ring frequency, vring
     - 580.6 MHz, 0.825 V
     - 595.1 MHz, 0.824 V
   * - tt, 250 uA: ring frequency, vring
     - 406.7 MHz, 0.670 V
     - 413.9 MHz, 0.668 V

Adding 2 fF to every node moved the ring from 595.1 to 574.8 MHz at ss_cold,
which puts the effective load at 56.7 fF a node, about 43 fF of it in the
devices. Inside the kit's device cells each drain contact strip couples to
its neighbouring source strips (0.35 fF per 2.5 um PMOS finger, 0.55 fF per
3.85 um NMOS finger), so the inverters alone tie about 2.5 fF of each node to
the supplies. Reaching 620 MHz needs about 2.5 fF less a node, which no
floorplan with these fingers gives, so what is left lies in the finger layout
and the restorer's input load.

Combiner stuck at the top of the band
-------------------------------------
The restorers' rising edges lag their falling edges by a roughly fixed time,
so at 645 MHz at ss_cold the restored phases are high for only 2.5 to 3 phase
steps. The first window gate opened window j on the fall of ph(4j+6) only
while ph(4j+10) was high, which needs more than four steps of high time.
Below that, the window opened on the slow rising edge of ph(4j+10), and the
data phase, whose delay took 2.1 steps to rise, came late as well. On a ring
bench with the real combiner, buffer and PA loads (extracted core, ss_cold,
520 uA, 644.8 MHz), en0 opened 2.8 steps after ph6 fell and data0 fell 0.45
steps later. The node stayed between 0.64 and 1.14 V and rf_out did not
switch. The same decode limited the swing at lower frequency. The pull-up
closed one gate after the late phase fell, while the next pull-down opened
three gates after it, so the node was driven high for about 1.4 steps,
floated, and peaked at 0.92 V (whole DCO, ss with bcs passives, 2.31 GHz).
Once the redrawn core ran faster, rf_out stopped at (15,63) at ss_cold in the
range bench as well.

Window k is now the NOR of ph(k-1) and ph(k) followed by an inverter. It is
high from the rise of ph(k-1) to two gates after the fall of ph(k), which
needs about one step of high time. Its fall closes the pull-up of one branch
and opens the pull-down of the next, so branches neither fight nor leave the
node floating. Each branch drives the node through one pull-up and one
pull-down device, each behind a NAND or NOR of the inverted data phase and the
windows. The data edge passes two gates and the hand-over three, so the node
stays high slightly longer than low, which suits the slower pull-up. On the
same bench the node now swings from -0.01 to 1.10 V and rf_out from -0.05 to
1.14 V at 2.58 GHz with 51% duty. Above about 2.6 GHz at ss_cold the restored
data phases no longer reach the rail, which is a limit of the restorers. At tt
the DCO draws 2.93 mW instead of 3.19 mW (main bench at (14,60) on branch
commit 181bc2d, core of commit fab841d).

Trim steps over 1.5 ps
----------------------
The trim_step bench used to spread each setting's four codes over the four
paths, so its single steps mixed paths whose own steps differ by a few
percent, and it read steps from 0.62 to 2.32 ps. The bench now sweeps every
code on every path. On the first combiner each path's step fell from about
1.7 ps at low codes to 1.4 ps (largest 1.92 ps), because the pull-up window
closed soon after the data edge and a later edge left the node less time to
rise. With the node edge now set by the data edge alone, the output moves
41.6 ps for a 31.8 ps shift of the data phase, and the unchanged bank gives
1.27 to 1.47 ps a step (mean 1.34 ps), 41.4 ps of range, 0.29 LSB INL and
0.10 LSB DNL (trim_step at tt, no mismatch, extracted core, branch commit
181bc2d). Ten mismatch samples trim to 0.45 to 1.33 ps (spread bench at tt on
the same state).

Data phases runt at ss_cold behind the trim bank
------------------------------------------------
Once the redrawn core put more wire on the restorers' inner nodes (y and yb
went from about 3.3 to 5.3 fF), their rising edges lagged further. At ss_cold
and code (15,63) the restored phases were high for only 200 to 300 ps, and
the trim bank on the data phases was about three times the load of any other
phase. ph8 and ph12 then peaked at 0.81 V, the data inverter's output fell
only to 0.30 V, and rf_out ran at half rate (range bench at ss_cold, 17
rising edges where 32 were needed).

The bank now sits on the data inverter's output (``data_b``), the full-swing
node that drives the branch, so a restored phase carries only an inverter's
gate. The inverter's PMOS drives the rising data edge that times rf_out, so
together with the bank's unit it sets the step. Its NMOS went from 1.5 to
3 um, because at ss_cold the data phase rises only about 20 ps before the
hand-over phase falls, and with 1.5 um ``data_b`` fell late, stopped at
0.14 V, and rf_out still ran at half rate. The unit went from 0.3/0.35 to
0.36/0.35 um. The step shrinks as the bank fills (1.46 ps at code 1 and
1.22 ps at code 31 on one path), because the slower data edge trips the
branch gate earlier in its swing, so the unit was sized on the first steps.

.. list-table::
   :header-rows: 1

   * - figure (extracted core)
     - bank on the restored phase
     - bank on data_b
   * - largest trim step (trim_step, tt)
     - 1.508 ps
     - 1.491 ps
   * - smallest and mean step
     - 1.273 and 1.364 ps
     - 1.127 and 1.326 ps
   * - range of the smallest path
     - 41.9 ps
     - 40.9 ps
   * - INL and DNL
     - 0.34 and 0.11 LSB
     - 0.56 and 0.15 LSB
   * - rf_out at (15,63), ss_cold (range)
     - half rate
     - 2.363 GHz
   * - main at tt, frequency and power
     - 2.4405 GHz, 2.97 mW
     - 2.4408 GHz, 3.03 mW

These are single-bench runs on branch commit 9fbd748. At ss_cold and (15,63)
the data phases now peak at 1.01 V (ph8, ph12) and 1.11 V (ph0, ph4), and
``data_b`` swings fully. Ten mismatch samples trim to 0.57 to 1.20 ps from
20.9 to 69.5 ps untrimmed (spread at tt), and four of them put one path at
code 0 or 31, so the range is only just enough. With every trim code at 31,
rf_out still runs at full rate at ss_cold and (15,63) but peaks at only
0.91 V, because the longer data path shortens the node's high pulse.

Restorer edge error carried by its input NMOS
---------------------------------------------
The untrimmed error of the data phases comes from the restorers' input NMOS,
MN1 and MN2. On the extracted ring core alone (400 uA, tt, ten mismatch
samples) the restorer's falling edge comes 306 ps after its ring pair
crosses, and the four data phases scatter by 9.2 ps about their own mean, as
on the whole DCO. With mismatch in one device group at a time (schematic, six
samples, the kit's per-instance mismatch switch) the input pair alone gives
6.7 ps per phase, the supply PMOS 0.3 ps and the loads 0.2 ps. A 20 mV
threshold step on one device (schematic, tt) moves the edge by 0.85 ps/mV on
MN2 and by at most 0.16 ps/mV on any other device, MN3 included.

The cause is the low swing. xb starts to fall only once inb has come within
about 0.1 V of vring, so MN2 discharges it at about 0.2 V of overdrive for
some 100 ps, and a threshold shift changes that current for the whole
discharge. Resizing the first inverter, the keepers or the loads moved the
error by no more than 8%. A larger input pair helps, but the ring node cannot
carry it. Two fingers of 1.13 um bring the schematic figure from 7.3 to
5.2 ps and slow the ring by 2.4% at ss_cold. Paying for a 2 x 0.9 um pair
with a 0.2 um supply PMOS kept the ring at 597.5 MHz and cut the extracted
error to 7.6 ps, but the restorer's rising edge came about 145 ps later at
ss_cold, and on the first combiner rf_out lost one edge in four at tt. The
restorer was left as it was. A smaller error needs less wiring on each ring
node, to pay for a wider input pair, or a restorer that decides near the ring
crossing, where the inputs slope about 6 mV/ps. Mismatch draws follow the
extracted device order, so ten samples of two layouts differ by more than the
layouts do (a keeper-only change moved the untrimmed sigma from 9.7 to
11.8 ps).

Output stops at the highest code at two crossed corners
-------------------------------------------------------
The crossed-corner sweep of this release (the record of ``make skewed``)
finds rf_out switching only 18 times in 14 ns at fs, 85 C, 1.08 V and not at
all with ss devices and bcs passives at -20 C and 1.08 V, both at code
(15,63); the lowest code runs there. An earlier single run at ss_cold, taken
while the combiner was being changed, showed the ring still running and the
combined node stuck between 0.33 and 0.98 V after a step to (15,63). The cause
at these two points was not found then. That sweep ran on the third speed
attempt, which was taken back. The sweep on commit 1e10f64, with the rebuilt
combiner and the trim bank on the data inverter, runs at full swing at
both codes at every crossed point; what is left there is ring speed (the
top code misses 2.48 GHz at sf, -20 C and with ss devices and bcs passives).

Kick fault stopped biting once the core was extracted
-----------------------------------------------------
The planted ``no_kick`` fault edited the kick gates in ``spice/ring_core.spice``.
Once ``ring_core`` became a drawn leaf, every bench simulated its extraction,
so the patched schematic was never simulated and the fault went uncaught in a
whole sign-off run of the configuration. The patch now ties the kick gates to
vss in the layout script as well as in the schematic, and the fault entry
rebuilds the layout; with it the kicked pair reads 0 against at least 0.5.

Code-step record ended before seven periods
-------------------------------------------
The code_step row counts seven good ring periods in a row from the first
rising crossing of pair 0 after 24 ns, and the startup bench disabled the
ring at 39 ns. On the redrawn core pair 0 crossed at 23.90 ns at tt, so the
count began at 26.64 ns and its seventh period ran into the disable: the row
read 30 ns (CI run D on commit 1e10f64), while the periods across both code
steps were in order and at full swing. The same bench with the old floorplan
crossed at 24.16 ns and passed. At (0,0) the ring period is up to 2.9 ns at
ss_cold, so seven periods from 24 ns need up to about 44 ns. The disable moved
to 45 ns and the second enable to 46 ns, with the record 6 ns longer. The row
then reads 2.64, 1.22 and 0.75 ns at tt, ss_cold and ff_hot (single startup
runs on the final netlists).

Restorers drawn asymmetric
--------------------------
The first drawn restorer put both first inverters at one end of its rows and
both output inverters at the other, with the input pair in between. One DCVS
node (x) therefore carried 0.62 to 0.65 fF more wire than its twin (xb), and
one output-stage node 0.74 to 0.79 fF more. Without mismatch, complementary
phases fell 11 to 22 ps away from eight steps apart, the falling edges of the
data phases spread 32 to 38 ps, and the rising edges carried a 36 to 38 ps
offset between data paths that the edge trim had to cancel (review cases CR2
to CR4).

Each restorer is now drawn mirror-symmetric about its centre line. The in
half (in, x, y, outb) is on the right and its mirror image on the left, each
holding from the centre outwards the input-gated supply, the cross-coupled
load, the first inverter and the output inverter. The input gates sit 1.2 um
either side of the centre line, so the stage's output spines still drop
straight onto them. x and xb must both reach the other half's gates, which a
mirror image cannot do on one layer, so they cross in a twist at the centre
line where each carries the same length of each metal. Short drain bars grow
about their middle, so mirrored bars stay mirror images.

The ring bench now prints the largest offset of any restored phase's rising
edge, falling edge and pulse centre from a 16-step grid fitted to all of
them, without mismatch, and the first two became project rows of the ring
core (at most 12 ps). Figures from ``signoff sim`` and ``signoff run`` of the
ring core's configuration, extracted core, before (commit 84868e1) and after
(commit 077e583):

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - After
   * - largest twin difference, x/xb and y/yb
     - 0.65 and 0.79 fF
     - 0.017 and 0.013 fF
   * - rise, fall and centre skew at tt
     - 18.7, 19.0, 15.7 ps
     - 7.2, 7.7, 3.6 ps
   * - rise, fall and centre skew at ss_cold
     - 42.7, 21.4, 27.4 ps
     - 9.3, 8.9, 4.9 ps
   * - rise, fall and centre skew at ff_hot
     - 6.3, 21.4, 11.5 ps
     - 8.5, 7.9, 5.9 ps
   * - ring alone at ss_cold on 455 uA
     - 595.1 MHz
     - 596.1 MHz
   * - DCO at (15,63), ss_cold (range bench)
     - 2.363 GHz
     - 2.367 GHz

What is left comes after the ring's pair crossings, which sit within 1.0 ps
of the grid. Each stage's outn node carries 0.5 to 0.75 fF more wire than its
outp node (stage 7 the other way, by 1.0 fF), and the restorer reacts to its
single-ended inputs near vring, so the pulse widths of a pair split by a few
ps. The phases of the two end columns differ by up to 0.42 fF because one
side faces a dummy column; a vss wire standing in for the missing neighbour
did not move the skew, so it was left out. The ff_hot rising skew grew from
6.3 to 8.5 ps, because in the old drawing two errors happened to cancel there.
The DCO runs about 0.3% faster at the same code, so the main code moved.

Pull-down waited on a late data phase
-------------------------------------
The branch NOR opened its pull-down only while the data phase was still high
at the hand-over two steps before that phase fell. The restorers' slower
outputs rise late, and at ss_cold and (15,63) ph8 and ph12 were high for only
2.09 steps, so data_b0 and data_b1 fell only 37 to 45 ps ahead of the
hand-over. A private bench of the whole DCO on commit 84868e1, with a bench
current pushed into vring, lost two of four output edges at 2.48 GHz.

The pull-down is now an AOI gate. It opens when the window falls while
either the data phase or the spare phase one step before it is high, and it
still ends on the data edge. The spare phase passes three inverters
(``stop_gate``, which replaces the old phase load with the same 3/1.5 um
input), so the stop comes after the hand-over and before the data edge. At
2.36 GHz on the same bench (commit 8a9c8a8) the pull-down may open 125 to 157
ps before the stop, and the stop leads the data edge by 34 to 63 ps.

This did not extend the combiner's reach. At 2.48 GHz at ss_cold the
restorers' slower outputs peak at 0.80 to 0.86 V for about 1.5 steps and the
data inverter no longer switches for ph8 and ph12; at 2.6 GHz they peak near
0.55 V. Two other rebuilds (windows as a NAND3 of inverted phases, and the
stop ending the pull-down one step early) lost edges at 2.26 to 2.36 GHz,
because a gate takes about one phase step at ss_cold.

The NAND's closing pair went from 1 to 3 um, which removed the overlap at the
hand-over (54 to 3.5 ps at tt, both gates past mid-rail). The overlap at the
data edge fell only from 87 to 67 ps, because part of the trim step comes from
how slowly the pull-down lets go: a 2 um release device cut it to 16 ps but
the five-bit range to 33.6 ps.

ro_clk stopped at the slow corner's top
---------------------------------------
ro_clk was ph1 taken straight off its restorer. At ss_cold it was high for
226 ps of 1693 ps, 60 fF of route kept it from crossing mid-rail, and its load
moved window 2's edge by 3 to 4 ps. It now passes two inverters (1/2 um, then
6/3 um, ``clock_buffer``) in the top level, with identical dummies on ph5, ph9
and ph13 so that the four phases that open a window stay loaded alike. At
ss_cold and (15,63) it is high for 317 ps of 1692 ps with a full swing into the
route, 164 ps after ph1 rises and 258 ps after it falls (commit 8a9c8a8). The
trim procedure's reference moves by that delay, which its new edge assignment
takes in its stride. The four buffers add about 0.24 mW at tt.

Trim range limited by the combined node
---------------------------------------
The five-bit bank spanned 40.9 ps at tt, about +-2.1 sigma of the 9.7 ps
untrimmed edge error. Six bits with the old 0.36/0.35 um unit made the
mid-code bank twice as heavy, and the output dropped edges above code 50 in
``trim_step`` at tt. In single runs at ss_cold and (15,63) without mismatch
the restored data phase is high for only about 220 ps, the data node must
fall inside that time, and the combined node's high pulse shrinks by the
bank's delay. With 0.3/0.3 um units the pulse was 119 to 142 ps at code 32
and rf_out kept 5 of 19 edges; a wider data PMOS or NMOS either left the data
node stuck or pulled the data phase down.

Units of 0.15/0.6 um have the same area as 0.3/0.3 um but half the gate
overlap, which loads the node even while a unit is off. With 63 of them and
the 3 um inverter unchanged the bank steps 0.89 to 1.37 ps (mean 1.12) over
69.9 ps at tt and 0.75 to 1.08 ps over 55.7 ps at ff_hot (``trim_step``,
commit c657d90, extracted core, asymmetric restorers). The untrimmed sigma
is 9.6 ps at tt and 11.7 ps at ff_hot (``spread`` on the same commit, ten
samples each), so the range covers about +-3.3 and +-2.3 sigma. The combined
node's pulse, not the step rule, stops a larger range. At ss_cold and (14,14)
every code equal loses edges from code 39; in a trimmed part a high code sits
on an early data phase, so its data edge stays near the mid-code time.

Trim edges assigned by latency
------------------------------
The procedure took the first rf_out edge after ro_clk's fall, less a
sixteenth of a period, as path 0's. That holds only while path 0's latency is
under four phase steps, and it is 4.2 to 4.8 at ss_cold or at tt and 1.08 V
with a high code. The slot boundaries are now placed half a quarter period
away from the circular mean of the edges, an edge within an eighth of a
quarter of a boundary is refused, and path 0 is found by moving its code by
16 and seeing which slot follows. The assignment no longer depends on the
latency or on ro_clk's buffer delay.

Trim target near the mean clamped one path
------------------------------------------
The choice of codes searched the common target only within one step of the
mean path delay. With edge errors of (+45, -15, -15, -15) ps and a 1.12 ps
step, the late path needed code -8 and was clamped at 0, leaving about 9 ps of
spread, while a target 14 ps later fits every path. A first fix searched the
whole span that some path can reach and kept the codes nearest mid among the
best roundings. That moved all four codes 15 to 23 steps from mid for a
rounding gain of a fraction of a step. On the trim record (commit ef28fbf)
one of six samples was then left at 4.2 ps at 27 C with every code 15 to 21
steps below mid, which we put down to the bank's curvature (INL 2.2 steps)
over such long moves. The target now stays within one step of the mean
unless a path cannot reach it, and only then moves to the nearest delay that
every path reaches with two codes to spare. Tcltest cases hold both examples.

Trim code set the combined node's pulse
---------------------------------------
The node's high pulse runs from a branch's data edge to the hand-over two
phase steps later, and the data edge passes the trim bank, so every code step
shortened the pulse. In the range bench at ss_cold and (15,63) (extracted
core, commit 363ea70) rf_out ran at full rate with every trim code at 0
(smallest swing 1.175 V), at mid code with only 0.866 V, and stopped with
every code at 63.

We first passed each closing phase through the same data inverter and an
identical bank tied at mid code, then through a NAND with the inverted phase
before it. rf_out then stopped at every code at ss_cold, with the node
between 0.55 and 1.15 V. A data edge and a hand-over are both rising bank
edges with opposite effects on the node, and a static gate inverts, so the
window path needs one gate more than the data path. On the bank's slow edge
that gate took about 90 ps at ss_cold, more than half the bank's range.

The window bank is now tied at code 0. The window path keeps the data path's
inverter and the bank's fixed delay, and the window gate stands in for the
mid code. On a combiner-only bench driven by recorded phases, a tie at 16
stopped at code 0 and no bank stopped at code 63. With the tie at 0 the range
bench runs at full rate at codes 0, 32 and 63 at every corner (smallest swing
0.80 V, at code 0 at ss_cold), and the range bench now runs both trim ends
for the row ``trim_ends_full_rate``. At 2.61 GHz at ss_cold, with 60 uA of
extra bench current into vring, code 63 still runs at full rate, mid code
loses one edge in four and code 0 stops. The four window banks add about
0.18 mW and make every whole-DCO run about 30% slower.

Phase loads out of balance after the combiner changes
-----------------------------------------------------
The first whole run with the window banks and the ro_clk buffer (commit
c7e3131, extracted core) failed the ring core's skew rows: 10.6 to 12.1 ps
rising and 10.2 to 12.9 ps falling, where the mirror-symmetric restorers had
given 7.2 to 9.3 ps. The phases no longer carried the same gate. ph1, ph5,
ph9 and ph13 drove a data inverter (3/3 um) and the clock buffer or its
dummy (1/2 um), the other window and data phases a data inverter alone, and
the spare phases a stop gate whose input was 3/1.5 um. ph1, ph5 and ph9 rose
6 to 12 ps late.

Every restored phase now drives one clock buffer, the real one on ph1 and an
identical dummy on each of the other fifteen, and the stop gate's input is a
data inverter's 3/3 um. The ring bench then gives 7.5, 9.2 and 7.6 ps rising
and 6.7, 7.7 and 7.2 ps falling skew at tt, ss_cold and ff_hot (``signoff
sim`` on commit a1bade9). At ss_cold and (15,63) the range bench keeps full
rate at trim codes 0 and 63 (smallest swing 0.91 V at code 0), and the stop
leads the data edge by 29 ps at code 0, against 42 ps before the change;
the range bench prints this lead, and no row bounds it yet.

Frequency read before the bias had settled
------------------------------------------
A rising edge of en steers every code unit from its dump to vring. The step
on the units' steer nodes couples through the cascodes' gate-drain
capacitance into vbc, whose node carries the gates of every cascode and
recovers through the 20 uA diode and its 3.5 kOhm resistor with a time
constant of about 200 ns. The main, tune, range and step benches read the
frequency 12 to 38 ns after en, inside that tail. At tt the typical code
(14,6) read 2.4403 GHz 16 to 26 ns after en and 2.4464 GHz from a settled
start (``signoff sim`` of the main bench on commit b10f88f, extracted core).
A tail ten times shorter needs ten times the current in the vbc branch, and
the power row leaves no room for that, so the benches were changed and not
the circuit.

The benches that read a running figure (main, tune, range, step, headroom
and noise) now start settled. en is high from the DC point, where the bias
sits at its settled value, and ``.ic`` sets the ring nodes to the state that
the kicks leave, so the ring starts on release. vring must start at its own
running value, because its step kicks vbc in the same way. In single runs at
tt and (14,6), vring started at 0.70, 0.74 and 0.78 V against its running
0.734 V moved vbc by +2.6, -0.4 and -3.4 mV and the output by -1.8, +0.3 and
+2.3 MHz. Each measured run therefore starts from vring's running value,
found by a first 8 ns run or taken from the run before. The range bench
starts its highest code 86 mV above the lowest code's running vring and the
step bench medium 63 6.5 mV above medium 0's. The tune bench starts its
first clean run from a first 8 ns run, and each later run from the run
before, which it repeats from the running value when the start was more
than 0.5 mV off.
Every other reading fails beyond 10 mV. At ss_cold a first run from a rough
guess stops 2.7 mV short, about 0.4 MHz at the output.

The four rising intervals of rf_out differ by up to 6.9 ps without mismatch
(404.0, 410.5, 410.8 and 409.7 ps at tt), so a short window that ends part
of the way through a ring period is biased by up to about 0.5 MHz. Every
frequency is now read over whole ring periods from 12 ns into the run.

Read this way, the search picks (13,56) at tt (2.4400 GHz), and (10,11) at
ff_hot (2.4398 GHz). At ss_cold (15,63) gives 2.3835 GHz where the tail had
read 2.3677. Supply pushing reads 16.2, 26.7 and 17.2 MHz/V at tt, ss_cold
and ff_hot. The headroom at ss_cold reads 0.2564 V where the tail, with the
DAC current still low, had read 0.2579 V (single ``signoff sim`` runs of each
bench on commit e3a8310). The project row ``main_settled`` holds the typical
code's output from 22 to 32 ns into the main bench's record.

Settled benches over the CI budget
----------------------------------
The first whole CI run with the settled start (run J, a clean clone of
commit 383e766) took 331.4 CPU-minutes and 52.9 minutes on 8 cores. Run H
had taken 126.6 CPU-minutes and 22.4 minutes on another machine. Every
nanosecond of the reworked benches' records now oscillates, where the old
records spent their first 10 ns latched, so a first 8 ns run before each
measured run made those benches cost more than before. The second code of
the range and step benches now starts from the first code's running vring
plus a fixed offset, the tune bench starts later runs from the run before,
and the records are 20 to 26 ns. On the same machine and at the same time,
at tt, the tune, range, step and headroom benches then took 2842 s against
3566 s for the same benches before the settled start (commit a273ed4).

The tune bench first started every clean run from its seed-fit guess alone.
In run K (commit 7e170b2) that guess was 1.9 mV low at ss_cold, and the
pushing read 21.0 MHz/V against 26.7 from a start within 0.3 mV, because at
ss_cold 1 mV of start moves the output by about 0.16 MHz. The first clean
run now takes a first 8 ns run, and a later run that starts more than
0.5 mV off is repeated.

In run M (a clean clone of commit d02159c) the tune bench read 16.2, 26.4
and 17.2 MHz/V at tt, ss_cold and ff_hot, with no run repeated. Run M took
310.2 CPU-minutes and 46.7 minutes on 8 cores, on the machine of runs J and
K, over the 200 CPU-minutes and 30 minutes of the CI budget in "Ring DCO
architecture", section Benches. Of its 17937 s of bench runs, 7829 s went to
benches that the settled start did not touch (spread, startup, powerup and
the ring bench). This is listed in ``signoff/pending``. Listing the longest
benches first in ``signoff/dco.toml`` (commit 7805167) did not change the
order in which signoff started them in the whole CI run of that commit, so
commit d02159c put them back in their first order. Run N, a clean clone of
commit c254ea0 with the same benches, gave the same figures in 200.5
CPU-minutes and 31.4 minutes on the same machine at another time, so run M
took about 1.55 times the CPU time of run N for the same work.

Edge spread at the corners
--------------------------
The specification's edge-spread row names no corner, and the locked row
judges tt only, so the project row ``edge_spread_corners`` holds the same
figure at ss_cold and ff_hot on ten fixed-seed samples, each trimmed at the
code that the search gives at its corner, (15,63) and (10,11). Before any
change (``signoff sim`` of the spread bench on commit f8a696b, extracted
core) it failed at ss_cold on samples 2 (14.68 ps) and 6 (9.34 ps), with no
path at code 0 or 63, and held at ff_hot on seeds 1 to 20 (0.24 to
4.49 ps), though on samples 4 and 9 two paths ended at codes 0 and 63.

An untrimmed screen of seeds 21 to 60 at ff_hot (the untrimmed stage of the
same procedure, run outside signoff on the same netlist) found seed 46 with
path errors spanning 59.0 ps, beyond the bank's reach; the whole procedure
leaves 11.01 ps there with paths at codes 0 and 63, and 10.58 ps with the
procedure as it now stands (single runs outside signoff). Keeping seed 46
among the row's samples would take 46 spread runs at ff_hot, about 190
CPU-minutes, so the row keeps ten and the seed is listed in
``signoff/pending``.

The same screen stopped with an error on seeds 28, 44 and 45. The
procedure counted exactly eight rf_out edges between the last three ro_clk
falls, but right after enable the ring period still shortens by up to
100 ps a period, and an edge that sat at a ro_clk fall crossed into the
next period. Full rate is now counted in one ring period between the slot
boundaries, which no edge comes near (``tests/trim_edges.test``, trim-2.5).

At ss_cold the bank steps about 1.65 ps at mid code against the nominal
1.12 ps that the first correction used, so the first correction overshot.
It now uses path 0's step, which the code move that finds path 0 already
measures. On the present combiner this left 5.14 ps on sample 2 and
9.18 ps on sample 6 after the second correction (single runs of the spread
bench outside signoff with the procedure of commit 798f117). A third
correction from the second measurement, with the same steps, left 2.02 and
1.23 ps on those samples (the same way, procedure of commit d817403), so
the procedure now corrects three times.

In run P (a clean clone of commit d817403) the row held at ss_cold (0.36 to
2.53 ps) and ff_hot (0.35 to 4.49 ps, samples 4 and 9 with paths at codes 0
and 63), and tt read 0.48 to 1.12 ps. The thirty spread runs took 9133 s of
the run's 18817 s of bench runs, and the whole CI 321.2 CPU-minutes; run Q
(commit de2eab5) took 345.5 for the same work. Both are over the CI budget,
which ``signoff/pending`` lists.

Trim range extensions at the corners
------------------------------------
Three ways to reach further at ff_hot were built and not kept. Each was
judged with two corrections.

1. A seventh trim bit per path, 32 bank units on the data node, so a code
   runs over 96 units, with mid code 48. Alone it stops rf_out at ss_cold
   with every code at the top, because the node's high pulse shrinks to
   87 to 93 ps. An 18-unit bank on the window that ends the path's high
   pulse, switched by the same bit, brings the hand-over along: every code
   at 95 and at 0 kept full rate at ss_cold (swing 1.107 and 0.916 V), and
   12, 16, 20 and 24 window units gave 0.76, 1.00, 1.12 V and no edges
   (screens without mismatch). At ff_hot ten samples gave 0.28 to 2.66 ps
   and seed 46 0.93 ps, and the power read 3.954 mW at tt. At ss_cold two
   samples ended in errors, one because path 0's move of 16 codes also
   shifted a second slot by 11.5 ps, and two left 10.1 and 11.8 ps. By
   analysis, not by a run of its own: in a trimmed part the extension is
   on where the path's data edge came early, so its window bank delays a
   hand-over that needed no delay and shortens the next path's low pulse
   by about 32 units.
2. The same bank with mid code 32, which keeps the present balance of the
   pulses at mid code: seed 46 at ff_hot 0.62 ps, power 3.911 mW, but at
   ss_cold the untrimmed sample 6 lost an rf_out edge, sample 2 never
   settled, and on sample 4 path 0's move shifted a second slot by 7.4 ps
   beside its own 24.0 ps. At mid code the only difference from the present
   combiner is the gate overlap of the new banks with their bits off, which
   loads each data and window node.
3. A 16-unit seventh bit with no window bank: with every code at the top,
   ss_cold kept full rate at only 0.61 V of swing, and 24 units lost every
   edge (screens without mismatch).

Before these, the closing inverters were taken out and each window gate was
fed the restored phase half a ring period on (ph10 for the close at ph2 and
so on), with a trim bank on the window node, so that the hand-over would
carry its path's trim without a gate more than the data path. rf_out
stopped at tt (signoff sim of the main bench, and its deck run outside
signoff, on that working tree, extracted core): a restored phase is high
for only about a third of the ring period (ph2 from 12.41 to 12.94 ns, ph10 from 13.23 to 13.76 ns), so
ph(k+8) is not the complement of ph(k) in time, and the windows no longer
tiled the period. It was dropped at once.

A start with the bias settled (en high from the DC point) was tried for the
slow settling at ss_cold and left 12.5 and 7.7 ps on samples 2 and 6 of the
present combiner, with two corrections. Every figure of the attempts comes from ``signoff sim``
of the spread, main and range benches on working trees of those attempts,
or from runs of the same decks outside signoff, extracted core. What is
left is the combined node itself: at ss_cold it has no margin for more load
or a longer range, so a longer range waits for a node whose pulse does not
shrink with the data path's delay (review case SR1).

Lost output edge at ss_cold
---------------------------
No row counted rf_out edges under mismatch, so a part that lost one passed
wherever its spread bench sample happened to hold. The spread bench now
prints ``edges_per_period``, the rising rf_out edges a ring period with every
trim code at mid and after the trim, and the project row
``full_rate_mismatch`` holds it at four at ss_cold and the searched code
(15,63). An untrimmed screen of seeds 1 to 40 (the spread bench's deck,
counted outside the row) found seeds 15 and 33 losing edges, so the row keeps
15 samples. In run S (``.ci/run`` on a clean clone of commit 0082bb0,
extracted core) sample 15 gave 3.25 edges a period from about 13 ns on, and
sample 13 gave no figure because its trim procedure ended in an error (an
earlier ``signoff sim`` of the bench counted 3.94 on it). Neither part
could be trimmed, and both this row and ``edge_spread_corners`` stood in
``signoff/pending``. ``edge_spread_corners`` judges the bench's first ten
samples at ss_cold, so its figure there never included samples 13 and 15.

We read the cause on seed 15 in the spread bench's deck run outside signoff
with the combiner's inner nodes saved, every trim code at 32. ph6 and ph8
fell 187 ps apart, against about 214 ps for two phase steps. The window path
(data inverter, window bank at code 0 and window gate) took 172 to 176 ps
and the data path 115 to 120 ps, so the hand-over at window6 led data_b0's
rise by only 126 ps. The stop and the data edge then shut the pull-down's
PMOS stack about 50 ps after the hand-over. The pull-down's gate reached only
0.86 V, the node only 0.22 V, node_b only 0.74 V, and the drive never
switched. Seed 33 lost edges with leads of 129 to 133 ps.

Three mends were tried on the same samples:

1. The window banks were taken out. The window path fell to 123 ps and
   every lead grew by about 50 ps, but the node's high pulse was lost
   instead. With its gate now fully up, the pull-down lets go of the node
   through the 0.7 um release device only about 170 ps after the data edge,
   and the next hand-over came about two phase steps after that edge. In
   ``signoff sim`` of the spread bench at ss_cold, six of the first nine
   samples lost edges with every code at mid (samples 2, 4, 5, 6, 7 and 9 at
   3.71, 3.50, 2.00, 3.00, 3.50 and 3.33 a period). Dropped.
2. The pull-down's stop device and opening-window device went from 3 to
   6 um. All fifteen samples kept four edges and trimmed to 0.63 to 1.66 ps
   at ss_cold, but with every trim code at 63 the range bench at ss_cold gave
   two edges a period. The larger opening device adds its drain to the
   pull-down's gate and slows the release, so the node's high pulse after a
   late data edge fell to 130 to 140 ps. Dropped, because it lost
   ``trim_ends_full_rate``.
3. The stop device alone went from 3 to 6 um (``tristate_branch``, Md1b).
   It charges the pull-down's gate fully in the short time before the stop
   and the data edge shut the stack. The node's low pulse on seed 15's
   short branch widened from 128 to 186 ps. On the same decks without
   mismatch, every trim code at 63, the high pulse fell from 176 to 182 ps to
   146 to 151 ps. Full rate was lost near 140 ps, as attempt 2 showed.
   In ``signoff sim`` of the spread bench at ss_cold on the working tree of
   this change (extracted core) all fifteen samples kept four edges with
   every code at mid and after the trim, and trimmed to 0.32 to 2.22 ps. The
   range bench kept full rate at trim codes 0 and 63 at every corner, with
   the smallest swing 0.78 V at code 63, ss_cold. Kept. Seeds 15 and 33,
   the two draws that had lost edges, kept four edges a period from 10 to
   22 ns in the spread bench's deck run outside signoff with every trim
   code at 0, with every code at 63, and with the short branch's path alone
   at code 0 (node pulses at least 136 ps low and 135 ps high), and so did
   seeds 1 to 9 at mid code. Run T (``.ci/run`` on a clean clone of commit
   d1f6077, extracted core) gives four edges on all fifteen samples at
   ss_cold, edge spreads of 0.32 to 2.22 ps on the row's ten samples there
   (0.55 to 1.26 ps on samples 11 to 15), 0.24 to 2.35 ps at ff_hot and 0.50
   to 1.13 ps at tt, full rate at both trim ends at every corner, and 3.91 mW
   at tt, against 3.86 mW before.

Both sides of the node now have margin at ss_cold and (15,63), but not much:
a pair of phase steps (about 428 ps) must hold a low and a high pulse that
the sense, drive and buffer pass at ss_cold, plus the trim bank's range
there (about 95 ps from code 0 to 63) and the mismatch of the phases. On
these decks full rate was lost below about 140 ps of high pulse, and at 150
ps of low pulse but not at 172 ps. A larger sense inverter (8/4 um for 4/2
um) did not lower those widths.

Shorter bench runs
------------------
The whole CI of commit c76449a did not finish inside CI's 120 minutes. Its
runs were those of run S (330.0 CPU-minutes on this machine), but this
machine's speed varies. Run U, ``.ci/run`` on a clean clone of commit
07df110 with nothing else running, was left unfinished when its session
ended; its spread runs took 817 s on average at tt and 851 s on the seven
that it finished at ss_cold, where run S's 35 spread runs averaged 306 s. No row, corner or sample was
cut. The runs are shorter:

- The spread bench enabled the DCO at 6 ns from the latched ring, and the
  path delays then took about 16 ns to settle within 0.1 ps, most of it the
  ring's recovery from the bias kick that en gives: on ss_cold sample 3 the
  ring period fell from 2028 to 1714 ps over the first six periods that the
  bench read. The run now starts settled, as the main bench does, with
  vring started at the corner's running value without mismatch, and the
  untrimmed delays settle 9.8 to 12.0 ns into the run. The settling waits
  go on a quarter period at a time instead of a whole one, path 0's move is
  read from the first whole ring period after it, a correction that leaves
  every code as it is ends the procedure, and the trimmed edge count reads
  the record since the last code change. A run simulates 38 to 39 ns at ss_cold, where it took 53 ns,
  and 28 to 34 ns at tt and ff_hot. The first 6 ns of the old record, with
  the ring latched, had cost little, so a run's time fell by less than its
  record.
- The tune bench spent a 36 ns seed run stepping three coarse codes and then
  up to three clean runs. It now starts at the code that it picks at each
  corner, with the medium step as its slope until two runs give a secant,
  so at each corner one clean run and the pushing run remain (52 ns of
  record where 88 to 110 ns had been).
- The planted fault ``no_kick`` reran the startup bench, 60 ns at every
  corner, for the one figure that it must fail, read just before the enable
  at 10 ns. The ``kick_pair`` row now reads the kick bench, a 10.3 ns record.
- The trim-end runs of the range bench count edges from 6 ns in 14 ns
  records, where they counted from 12 ns in 20 ns.
- ``make test`` runs the core's sign-off beside the DCO's.

Three other ways were tried on ss_cold sample 3 in single runs outside
signoff and dropped. A maximum step of 20 ps in place of 5 ps let the edge
times jitter by more than the 0.1 ps settling tolerance, so the untrimmed
stage took 21.2 ns instead of 16.0 and the whole run longer (694 CPU-seconds
against 619), and the spread moved from 1.20 to 1.57 ps. ngspice's KLU
solver saved about 6 %, since nine tenths of the time is in the models'
load and not in the matrix. A first wait of 3 ns after the settled start
failed in every run, because the slot boundaries need three falls of
ro_clk; the wait is 6 ns.

In single runs outside signoff on the netlists of run T's samples (extracted
core), the spread bench gave 1.66 ps on ss_cold sample 3 (1.20 before), 0.61
on ss_cold sample 13 (0.55), 0.66 on tt sample 1 (1.07), 0.65 on ff_hot
sample 1 (0.37) and 0.31 on ff_hot sample 4, four edges a period in each.
The untrimmed spreads moved by up to 7 ps (78.8 to 85.7 ps on ss_cold sample
13); the old runs read the path delays about 16 ns after the enable, inside
the bias's recovery from it. The tune bench found the same codes at every
corner, with pushing of 16.19, 26.78 and 16.73 MHz/V at tt, ss_cold and
ff_hot (16.2, 26.4 and 16.7 in run T).

Run V (``.ci/run`` on a clean clone of commit 86fb5a1, extracted core)
gives edge spreads of 0.41 to 1.41 ps at tt, 0.53 to 1.67 ps on the row's
ten samples at ss_cold (0.61 to 1.11 ps on samples 11 to 15) and 0.15 to
2.23 ps at ff_hot, with ff_hot samples 4 and 9 still ending with paths at
codes 0 and 63. All fifteen samples at ss_cold keep four edges a period. The
untrimmed delays settled 8.7 to 13.1 ns into the runs, and 8 of the 35 runs
ended after their second correction. The search found (13,56), (15,63) and
(10,11) again, with pushing of 16.2, 26.8 and 16.8 MHz/V, and the trim ends
kept full rate at every corner. Every other row's figure reads as in run
T, but for the search's frequencies, which moved by at most 0.02 MHz.

Run V took 84.8 minutes on 8 cores and 615.6 CPU-minutes. The machine ran
about as slowly as in run U: the main bench took 605 s against 515 s there,
and step and headroom took 2291 and 1231 s against 2193 and 1322 s. Against
run U, the spread runs took 487 s on average at tt (817 s in run U) and
571 s at ss_cold (851 s on the seven that run U finished), and the tune
bench 2395 s (4335 s). Run W (``.ci/run`` on a clean clone of commit
f17b88b, which only puts the project rows with long runs of their own
first, so that their runs no longer start last) gave the same figures in
67.3 minutes on 8 cores and 503.4 CPU-minutes. The whole CI is still over
the CI budget of "Ring DCO architecture", section Benches, and stays in
``signoff/pending`` as ci_budget.
