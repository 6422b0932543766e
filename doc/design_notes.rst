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
