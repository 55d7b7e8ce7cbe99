Design notes
============

Each entry is a failure met while designing KOSTEP, with its cause and the fix.

Ring does not start with a narrow input pair
--------------------------------------------

A first probe of three stages with a 10 um pair (L 0.13 um) at 0.5 mA a stage, PMOS loads of 8 um and a
replica-set vbp stayed at its balanced point after a kick. With the load set to drop 400 mV at the whole tail
current, the small-signal gain of a stage is about 0.2 times the pair's gm/Id, which came to 1.3 to 1.8, under the
2 that a three-stage ring needs. The pair was widened to run near gm/Id of 13 or more (about 120 to 160 um), which
gave a gain of 2.7 at typical and 3.0 at ss_cold and a ring that starts.

Combiner test sources leaked fundamental
----------------------------------------

The first combiner bench set each ring phase with the phase argument of a sine source. The sources then started
at different voltages, so the coupling capacitors charged unequally and about 35% fundamental leaked into the
measurement window. Each phase is now set by a source delay, so that every source starts at its mean.

Slow tap gate coupling
----------------------

With 50 kohm of rhigh behind each tap gate, the summing node dropped about 30 mV when the taps started
conducting, and the slow recovery showed up as fundamental and second harmonic at out. The tap gate time constant
was cut to about 3.4 ns (20 kohm).

Tap bias diode drawn as one wide device
---------------------------------------

A bias diode of 10 um fingers ran the taps, which have 2.5 um fingers, at 42 uA instead of 27 uA because of the
narrow-width effect. The diode is now an array of exact copies of the tap.

Minimum-length taps
-------------------

At L of 0.13 um, 2 nm of length mismatch moves a tap's current by 4.7%, about 1.9 mV of threshold, and more area
does not reduce it. The taps were lengthened to 0.2 um.

Output swing of the first combiner
----------------------------------

The first combiner idled its 20 um taps 40 mV below threshold at about 2.5 uA each, to keep the fundamental leak of
the worst mismatch sample small. Each tap then made only 5.5 uA of third harmonic into a 180 ohm summing load, and
a two-stage buffer gaining 2.2 at 6 GHz gave 11.6 mVpp at out at tt against the 150 mVpp that the specification
requires. The cause is the tap current, about one hundredth of the 1.2 mA that the plan budgets for the combiner.
The second combiner runs wider taps near threshold at the budgeted current.

Taps run too hot
----------------

Taps idling at 200 uA (gate at 0.46 V) made no more third harmonic than taps at 100 uA, because the third
harmonic of a tap is broadly flat between 0.37 and 0.46 V of gate bias, and they cost 2.1 mA. The taps idle at
about 30 uA with the gate near 0.37 V at typical.

Third harmonic lost in the tap drains
-------------------------------------

A tap that makes 36 uA of third harmonic with its drain held gives only 22 uA through the cascode, because the
three tap drains load the cascode's source. A wider cascode lowers that loss but loads the summing node more, and
30 um gave the most swing.

Buffer gain falls from 2 to 6 GHz
---------------------------------

The two-stage buffer gains about 7.6 at 2 GHz and about 4 at 6 GHz, which costs about 5 dB of fundamental
rejection at out against the summing node. A high-pass at the gates won 2 to 4 dB of rejection back but halved the
swing, so it was left out.

Tap threshold mismatch larger than the plan assumed
---------------------------------------------------

A DC run of eight 50 um taps in the kit's mismatch models gave a current sigma of 5.6%, about 2.8 mV of threshold,
against 1.5 mV from the area rule in the plan. With a third over first harmonic of only -22 to -25 dB per tap,
that leaves a fundamental residue near the summed third harmonic in the worst samples.

Ring swing limited by the stage gain
------------------------------------

The ring oscillates nearly sinusoidally at about 100 mV peak-to-peak on each node, far under the 400 mV that
the replica sets at the whole tail current. At the balanced point only about 0.1 V drops across a triode load, so
its small-signal resistance is about 0.27 V over the tail current rather than 0.4 V, and the stage gain is about
0.13 times the pair's gm/Id, 2.4 at typical and 2.1 at ff_hot. A ring whose stage gain at 60 degrees of phase is
only just above one settles where the pair's gm has barely compressed. Longer loads or pairs gave no more gain,
and linear resistor loads still gave only 176 mV. This small swing starves the taps, and it is the cause of the
small output swing of the whole circuit.

Ring dead at ff_hot with wide loads
-----------------------------------

With 11 to 13 um loads the ring did not start at ff_hot at codes 0 and 1, where the stage gain was 1.97. The
loads were narrowed to 9 um, which costs the replica OTA's saturation at code 31 (vbp 0.24 V at ss_cold).

Replica OTA could not pull vbp low
----------------------------------

With an L of 1 um, the OTA's NMOS input pair has a threshold of only 0.25 to 0.3 V and could not drive vbp below
about 0.5 V. A 0.13 um pair in strong inversion (threshold 0.47 V at typical) reaches about 0.8 V less its
threshold.

Tail current moved with vdd12
-----------------------------

A 0.5 um tail moved 0.41% for 10 mV on vdd12, and a weak-inversion DAC sink made the whole core move 0.55%. The
tail unit became 12/3 um, the DAC sinks 3/4 um with a 2 um PMOS mirror, and the tail alone now moves 0.14%.

Regulator output high at ff_hot
-------------------------------

With 0.45 um inputs the regulator OTA had only 30 dB of gain and vdd12 sat 13 mV high. A 1 um input pair gave
40 dB and 4 mV.

Regulator ripple over budget
----------------------------

vdd12 moved 5.4 to 5.6 mV for the 100 mV, 1 ns step on vdd33, because drain feedthrough of a 0.45 um follower
added about 2 mV to the gate coupling. The follower was lengthened to 0.8 um (1100 um wide), and the vdd12d
follower kept short and narrow, so that it adds only a third of the gate-drain capacitance. The ripple is now 4.2
to 4.4 mV.

Slow regulator start at ss_cold
-------------------------------

vdd12 settled in 190 ns at ss_cold against the 180 ns budget, because the followers add about 2.5 pF of gate
charge and the sink gave only 178 uA at its low drain voltage. A wider OTA pair (320 um) raised the tail node and
the unity-gain frequency from 14 to 17.6 MHz, and the start took 175 ns.

Divider converter asymmetric and slow
-------------------------------------

A plain five-transistor converter loaded the two sides of phase 1 with 11.6 and 5.6 fF, and at ss_cold and 3 GHz
its tail fell to 0.12 V and it divided by 12. A resistively loaded preamplifier in front gives about 2 fF on every
ring node, equal within 0.3 fF, and the divider works to 3.6 GHz at ss_cold.

Operating point lost in the trim search
---------------------------------------

In the trim search, some codes failed gmin and source stepping, fell back to ngspice's transient operating
point, and lost the ring's kick, so the ring stayed at its balanced point or started in an odd state and the
search ended at code 9 instead of 15. The whole circuit's operating point also failed at ff_hot in the stage
bench. A shunt of 100 Mohm from every node to ground (the simulator option rshunt), 10 nA at 1 V against the
microamperes of the weakest bias branch, made every code's operating point converge at every corner tried.

Attempts at the output swing
----------------------------

The swing row (150 mVpp of the 6 GHz component into 30 fF) is unmet after three recorded attempts.

1. First combiner: 20 um taps idling 40 mV below threshold, 180 ohm summing load and a two-stage buffer. With an
   ideal 300 mVpp three-phase drive the output was 11.6 mVpp at typical, 19.7 at ss_cold and 5.6 at ff_hot.
2. Second combiner: 50 um taps near threshold at about 150 uA, a common-gate cascode under a 680 ohm load, and a
   buffer of about 4 at 6 GHz. With an ideal 350 mVpp drive the output was 161 mVpp at typical, 238 at ss_cold and
   103 at ff_hot. In the whole circuit the ring gives only about 100 mVpp, and the output falls to about 8 mVpp at
   typical, because the tap's third harmonic goes as about the 2.4th power of its drive.
3. Ring swing: 6 um loads in place of 9 um raised the ring swing by about 40% (136 mV at typical), but need vbp
   near 0.13 V, which the replica's NMOS-input OTA cannot reach from a vx of 0.8 V.

The analysis behind these is in the entry on the ring swing above. A stage of PMOS triode loads set to drop
400 mV at the whole tail current gains at most about 0.13 times the pair's gm/Id, about 3.3 in weak inversion,
so the ring stays near-sinusoidal and cannot drive the taps into the strongly nonlinear region that the output
swing needs. The row stays pending with its figure.

Ring does not start at ff_hot in the whole circuit
--------------------------------------------------

The ring core was sized with 25 fF on each ring node, and at ff_hot its stage gain is 2.1, just above the 2 that
three stages need. The second combiner loads each node with about 51 fF. In the whole circuit at ff_hot the ring
then grows only very slowly from a 2 mV kick (under 1 mV of swing after 25 ns) and does not start from enable
within 555 ns, so the output, ripple and start-up rows have no value or fail there. The fix needs more stage
gain at ff_hot, which the triode-load stage cannot give without pulling vbp below what the replica OTA reaches
(see Ring dead at ff_hot with wide loads). It is open.

Trimmed code one step low
-------------------------

The first start bench ran at the code where the binary search stopped, the highest code at or under 6.0 GHz,
and gave 5.942 GHz at typical, 0.03% inside the limit. The calibration keeps whichever of that code and the next
one is nearer 6.0 GHz, so the search now does the same before the start-up run.

Cross-coupled ring stage sized from trials
------------------------------------------

Each stage now has a cross-coupled NMOS pair beside its input pair, on a tail of its own made of the same 12u/3u
units on vtail. The ring was sized from trials of three stages with the real regulator, bias, DAC, replica and
divider, a 10 fF stand-in for each source follower and a 1 mV kick, 12 ns at 1 ps (tt code 16; cross tail over
input tail; input pair, cross pair and load widths in um):

.. list-table::
   :header-rows: 1

   * - Ratio
     - Widths
     - Ring, GHz
     - Node swing, mVpp
     - ff_hot swing, mVpp
   * - 0.5
     - 60, 40, 18
     - 1.87
     - 194
     - 161
   * - 0.67
     - 48, 48, 24
     - 1.99
     - 213
     - 176
   * - 0.83
     - 36, 60, 24
     - 1.73
     - 244
     - 213
   * - 0.8
     - 24, 36, 27
     - 1.98
     - 195
     - 112 to 120
   * - 0.9
     - 24, 36, 24
     - 1.94
     - 218
     - 159
   * - 0.9
     - 24, 34.2, 25.65
     - 1.99
     - 215
     - 150

The last row was kept: ten input units and nine cross units, so the input pair always overrides the cross pair
and the ring holds no DC state at enable. Narrowing the input pair from 24 to 20 um left the frequency unchanged,
because the speed now comes from the cross pair's width. The replica's half stage has an input device of one tenth
and a cross device of one ninth of the stage's pairs, each on one tail unit, under two of the stage's nineteen
load fingers.

Ring swing and stage gain short at ff_hot
-----------------------------------------

With the first cross-coupled stage, the ring swung 149 to 153 mVpp a node at ff_hot against the 200 mVpp
budget, and the stage gain there was 2.3 against a budget of 4. The load was then as narrow as a vbp of 0.3 V at
ss_cold code 31 allowed, and at ff_hot it sat at vbp of 0.48 to 0.58 V with little overdrive. The narrower load
of the resized stage (below, Extracted ring slower than the schematic) raised the ff_hot stage gain to 2.55 and
the swing at ff_hot code 31 to about 200 mVpp, but ff_hot code 0 still swings about 167 mVpp and the gain
budget of 4 is still missed. The budget rows ring_swing_budget and stage_gain_budget print the shortfall.

DAC range and step
------------------

Alpha runs from 0.70 at ff_hot to 0.75 at ss_cold with the cross-coupled stage. A 1.45 to 1 range at ff_hot needs
a base of about 40 units or fewer, and a step of 1.6% at ss_cold about 46 or more. The base is 39 units, so the
range holds at every corner (1.458 at ff_hot) and the largest step is 1.83%, from code 0 to 1 at ss_cold, inside
the specification's 2% but over the plan's 1.6% budget.

The ring resized against its extraction has a lower alpha, which the model bench measures on the extracted core
at 0.647, 0.655 and 0.637 (tt, ss_cold, ff_hot; `make model-params` at commit 8b522d0). With the 39-unit base the
range over the codes is 1.442, 1.449 and 1.433 to 1, a little short of the plan's 1.45, and the largest step is
1.59, 1.61 and 1.56%. By the model's equation (the fine current adds about 1.4 units), a base of 38 units would
give 1.455, 1.462 and 1.447 with steps of 1.61 to 1.65%, and 37 units 1.458 at ff_hot with steps up to 1.70%, so
no base meets both budgets at this alpha, and the base stays. The specification's rows hold with room:
code_step is 1.56 to 1.61% against 2%, and the trim search lands within 0.5% of 6.0 GHz at every corner, with the
fastest corner at code 17 and the slowest at code 22, 14 codes from either end.

Taps near threshold leaked fundamental
--------------------------------------

With taps idling at 40 uA (gate near 0.30 V) behind the followers, the worst of 30 mismatch samples gave -3.6 dB of
fundamental rejection at out in a trial with a six-phase drive of 200 mVpp. At that bias a tap's fundamental is 15
to 20 times its third harmonic, so about 5% of current mismatch leaves more fundamental than the three taps' third
harmonic. The worst of ten samples at the summing node rose from 5.4 to 24.6 dB as the idle fell from 40 to
1.25 uA, and the taps were first set at 1.25 uA.

Buffer oscillated through its shared bias
-----------------------------------------

Five common-source stages whose 2 kohm gate resistors all returned to one bias node gave 20 mVpp and 16 dB of
fundamental rejection, because the stages coupled through that node. Each gate now returns through its own 26 kohm
and 0.6 pF filter.

Combiner tuned on a drive the ring does not give
------------------------------------------------

The first follower combiner met its swing and both mismatch rows in a trial driven by six tanh-shaped phases
whose third harmonic was 15% of the fundamental. The cross-coupled ring at 2 GHz gives nearly a sine: its third
harmonic is 0.7% of the fundamental on each node. On the whole circuit at tt code 16 the output then swung 8 to
23 mVpp with fundamental rejection of -8 to -2 dB, for tap idle currents of 1.25 to 20 uA. At low idle the taps are
far below threshold, and most of the output came through their gate-drain capacitance from the ring's own
harmonics. A diagnostic run also showed 1.24 mV of 2 GHz on vdd12d, from the divider, which reaches the output
through the buffer's loads and is larger than the 0.83 mV of 6 GHz at the summing node.

Third harmonic cancelled by the ring's second harmonic
------------------------------------------------------

Each ring node carries a common-mode second harmonic of about 10% of its fundamental, at about -34 degrees to
it. At a tap's gate it works against the tap's own third harmonic in weak inversion and adds to it above
threshold; at 20 uA of idle it cut the third harmonic by a factor of 2.8 in a trial. The taps were therefore moved
above threshold, 40u/0.2u at 160 uA with the gate near 0.40 V, and the bleed resistors at the tap drains were
removed.

Buffer slow to settle
---------------------

Couplings of 1.35 pF with 20 kohm (27 ns) left the buffer's gain rising through the out bench's window, so the
output lagged the summing node by a factor of 2. Every coupling is now 0.34 pF with 5 kohm (1.9 ns).

Divider ripple through the buffer
---------------------------------

About 1.5 mV of the ring frequency on vdd12d, drawn by the divider, was amplified by the later buffer stages and
set the fundamental at out. The loads of the first three stages now hang from vfilter, a 26 ohm rppd with four
2.4 pF cap_cmim from vdd12d, which holds 0.42 mV of that ripple.

Tap gate offsets after the ring's start
---------------------------------------

Tap couplings of 2.4 pF with 3 kohm (7 ns) still held the three tap gates 2.4 mV apart in the window after the
taps' average current stepped up, and the fundamental rejection at out was -4 dB. Couplings of 0.6 pF (2 ns) gave
20.6 dB at tt code 16.

Attempts at the output swing and the mismatch rows
--------------------------------------------------

The swing row (150 mVpp at out) and both 30-sample rejection rows stay unmet after the attempts below on the whole
circuit at tt code 16 (``signoff sim signoff/kostep.toml out --corner tt --at code=16 --samples 0``), on top of the
three attempts of the first circuit.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Swing, mVpp
     - Fundamental, dB
     - Second, dB
   * - 120u taps idling at 1.25 uA, coupling mostly through their gate-drain capacitance
     - 8 to 10
     - -8 to -2
     - 2 to 9
   * - 120u taps at 5, 10 and 20 uA
     - 7, 16 and 23
     - -8 to -5
     - 2 to 9
   * - followers at 600 uA (trial bench)
     - 30
     - 25
     - 34
   * - 40u taps at 160 uA, fast couplings, filtered buffer supply (kept)
     - 71
     - 20.6
     - 36.0

The ring's node waveform at 2 GHz is nearly a sine, and the followers pass about two thirds of its 110 mV
amplitude to the taps. From 74 mV of drive a tap's third harmonic stays 18 to 28 dB under its fundamental at any
bias, so a current mismatch of a few percent between taps, which more width does not reduce, leaves more
fundamental at the summing node than the three taps' third harmonic: six hand-made samples of the whole circuit
gave -13 to -7 dB, and 30 samples of the combiner and buffer alone in a trial bench gave -10 dB at worst. The
summing node's 66 fF limits its impedance to about 360 ohm at 6 GHz, and the means of the plan (tap current,
summing load, cascode, follower current, buffer stages) level off near 80 mVpp within the current budget. The
remaining levers change the architecture and need the plan's review: a matched gain stage in place of each
follower, so that the taps see several hundred millivolts, or taps on the ring directly, which load it.

Layout: generated devices and guard rings
-----------------------------------------

Drawing the ring core in Magic from the kit's device generators met several rule failures, each fixed in the
script. Without bottom gate contacts the generator puts the guard ring within 0.3 um of the gate ends (pSD.i and
pSD.j), fixed with a larger gate-to-guard distance. The gate Metal2 pads of the 3 um tail units sat 0.105 um from
the stripe ends (M2.b), so the script stacks its own vias on the gate. Lone via pads were under the minimum metal
area (M2.d, M3.d) and are drawn 0.3 by 0.5 um. Magic writes cap_cmim cells and transistors in different units,
so the script reads each cell's scale (MIM.b, TM1.b). A 0.6 um via area over a cap_cmim gave no TopVia1, which
left the top plates open in LVS; the area is now 1.0 um. EXTBlock grown from pSD swallowed the guard-ring
contacts (Rppd.c), so EXTBlock and the rhigh nSD are grown from the resistor body alone.

Layout: summing node and phase nets coupled
-------------------------------------------

In the first extraction the summing trunk ran about 250 um beside a follower output trunk and coupled 16 fF, and
the fundamental rejection at the summing node fell to -19 dB at tt. The cascode and its load now sit at the head
of the tap cluster, with the summing node between quiet trunks. The phase nets were 11% apart because follower
tracks ran beside the ring tracks and the closing pair ran 1.2 um apart; the follower tracks now start 5 um
above the ring tracks and the right half of each stage row is mirrored, which leaves the six phase nets within
2.1% of each other.

Extracted ring slower than the schematic
----------------------------------------

The first floorplan put 160 to 211 fF of wiring on each phase net, with a stage pitch of about 110 um, and the
extracted ring ran at half the schematic's frequency. The redrawn core, with a stage pitch of 55.9 um, six equal
ring wires of 140 um and the followers inside the stages, carried 58 to 59 fF on each phase net against the 5 fF
that the schematic estimated: 18 to 19 fF of wiring and about 40 fF inside the generated transistors, mostly the
coupling between each device's drain and source stripes (0.34 fF a micrometre of width for the NMOS pairs, 0.49
for the PMOS loads). The extracted ring ran at 0.70 of the schematic's frequency at tt (3.48 and 5.21 GHz at the
output for codes 0 and 31).

The schematic now carries these parasitics as its wire estimate, per stage output: 20 fF to vss, 8 fF to the
tail node, 7 fF to the cross node, 8 fF to vdd12, 2 fF to vbp and 4 fF to the other output. With the old stage
sizes, this estimate ran 2.5% faster than the extraction. A fixed ratio of cross to input tail could not then
give both the speed at ss_cold code 31 and the gain at ff_hot code 31. Trials of the ring core with the real
bias, DAC, replica and combiner on this estimate, 25 ns at 1 ps (frequency at the output, ring node swing;
current relative to the old DAC reference of 11 units; widths of input pair, cross pair and load in um):

.. list-table::
   :header-rows: 1

   * - Change
     - tt code 16
     - ss_cold code 31
     - ff_hot code 31
   * - none (24, 34.2, 25.65)
     - 4.47 GHz, 215 mV
     - about 5.2 GHz
     - 5.44 GHz, 167 mV
   * - current 1.38, load 35.3
     - 5.47 GHz, 183 mV
     - 6.30 GHz
     - no oscillation
   * - current 1.1, load 28.2
     - not run
     - 5.52 GHz
     - 5.82 GHz, 142 mV
   * - cross pair 24
     - 5.27 GHz, 188 mV
     - 6.05 GHz
     - 48 mV, still growing at 25 ns
   * - current 1.22, cross 24, load 31.4
     - 6.07 GHz, 149 mV
     - 6.86 GHz
     - no oscillation
   * - cross 24, constant-gm cross tail (below)
     - 5.32 GHz, 183 mV
     - 6.25 GHz
     - 83 mV, still growing
   * - load 16, cross 24
     - 5.24 GHz, 249 mV
     - 6.05 GHz
     - 6.18 GHz, 234 mV
   * - load 16.2, cross 20 (kept)
     - 5.61 GHz, 239 mV
     - 6.43 GHz
     - 179 mV at code 0

More current at the same widths lowers gm/Id, and ff_hot, where gm/Id is lowest, stops oscillating. The load
is the lever: the old 25.65 um load ran close to the edge of saturation at ff_hot, where its small-signal
resistance is lowest. A 16.2 um load runs deeper in triode at every corner, which raises the stage gain and
takes capacitance off the node, and the cross pair could then shrink to 20 um. The replica then drives vbp down
to 0.18 to 0.20 V at ss_cold code 31, where its OTA's input pair leaves saturation by 70 mV, but the replica loop
keeps 81 degrees of phase margin there. The extracted ring makes 4.51 to 6.50 GHz at ss_cold, 4.58 to 6.59 at
tt and 4.74 to 6.80 at ff_hot on the ring bench, so that 6.0 GHz lies inside the range at every corner.

A cross tail from a constant-gm reference was also tried (a PMOS beta multiplier with K of 4 whose resistor is
a triode PMOS gated by vbp, with the replica's cross device on the same bias). With the replica carrying both
currents, the loop through vbp is positive: more cross current lowers vbp, which lowers the reference
resistor and raises the cross current again as its inverse square, a loop gain of twice the cross share of the
tail current. A reference PMOS of 1.2 um gave a cross tail gate of 0.385 V and one of 4 um ran away to 0.85 V
with vbp at 0.15 V. At 1.8 um it made no more gain at ff_hot than a fixed ratio, so it was not kept.

Operating point lost again with the cross-coupled ring
------------------------------------------------------

With the cross-coupled stages and the new combiner, the operating point at tt code 24 failed gmin and source
stepping and then the transient operating point, so the trim search and the start bench gave no value at tt. With
p1 and n1 held by their .ic, the cross pairs still leave Newton several solutions on the other four ring nodes. A
.nodeset of those nodes at the balanced common mode beside the .ic in the out, trim, ripple and start benches let
the operating point at code 24 converge by gmin stepping.

Shunt resistance of the simulator
---------------------------------

The option rshunt=1e8, which the first circuit needed for its operating points, was compared at tt on the out
bench with 1e12: at code 0 the swing read 127.9 mVpp against 135.4, the frequency 4.7095 GHz against 4.7012,
and at ss_cold code 0 the swing 302.9 against 321.5 mVpp. The extracted core's netlist also gave a result that
depended on how it was written, because the shunt sits on every node, the inner nodes of each finger included:
Magic's netlist and the same netlist with its fingers merged were 0.4% apart in frequency at 1e8, and agreed to
six digits with no shunt. The shunt is now 1e12 in every bench (see the two entries below).

Operating point of the loop benches
-----------------------------------

The stage and replica loop benches failed their operating point at ff_hot with rshunt of 1e10 and 1e12, also with
a .nodeset of the ring, and the regulator loop bench needed rshunt=1e8. The cause was the divider (next entry).
For a while the stage and replica benches ran the divider from a rail of its own and the regulator bench kept the
shunt. With the static divider all three loop benches run the divider on vdd12d with rshunt=1e12 and converge at
every corner, with the same margins and gain as before (regulator 74.1 to 77.0 degrees, replica 69.8 to 83.0,
stage gain 2.555, 3.684 and 6.036 at ff_hot, tt and ss_cold). In the stage bench, a fallback transient operating
point is a wrong one (p1 sat 40 mV under p1x at 1e9), so its run log must show gmin or source stepping
completing.

Divider latches floating at the operating point
-----------------------------------------------

The whole circuit's operating point never converged by Newton alone, and at some corners and mismatch samples
gmin and source stepping failed too. ngspice then fell back on its transient operating point, which ran into the
bench's 30-minute limit in the CI run at commit 0bb0684 (one mismatch sample and the planted combiner fault's
ss_cold run) and set that run's 73 minutes. The ring, bias and regulator converge directly with the divider taken
out (sample 4 at tt code 16), so the cause was the divider: its true single-phase-clock flip-flops are dynamic,
and with the ring balanced several of their nodes are held by nothing but leakage. The flip-flops are now static
master-slave latches with transmission gates and clocked keepers, so no node floats. The latches' clock
complement comes from an inverter of its own on ck1: with inv1 driving the latches as well, ck1 swung only from
0.2 to 1.2 V at 2.2 GHz and the divider stopped at ss_cold and ff_hot code 31. The divider alone, driven by
three 120-degree sines of 83 mV amplitude (the smallest ring swing), divides at 2.6 GHz at ss and ff.

A built-in offset in the converters, to hold ck1 at a rail while the ring is balanced, was tried with the
amplifier's mirror at 2.6, 3 and 4 um against its 2 um diode (9 to 43 mV at the ring). It helped the operating
point, but the amplifier's output then slewed too slowly one way and the divider stopped at 2.2 GHz with 2.6 um
already, so the converters stay balanced. With a .nodeset of the divider's state beside that of the ring, 29 of
the 30 mismatch samples at tt code 16 converge by Newton or gmin stepping and one (sample 1) by the transient
operating point, which now takes about 10 s (operating-point decks of the out bench at commit 1d18417 with the
clock inverter added, one thread each). The crossings run then lost the operating point at ss_bcs code 31 and
ss_cold_high code 0, where the transient fallback failed too. With the ring's kick raised from 2 to 20 mV
(still a tenth of the smallest ring swing) the operating point of all 44 decks tried (the three corners and four
crossings at codes 0 and 31, and the 30 samples) converges by Newton or dynamic gmin stepping, with no fallback.
The divider divides by 24.00 at every corner and code.

Operating point lost at ss_cold code 31
---------------------------------------

After the core was redrawn, the out bench at ss_cold code 31 failed gmin and source stepping, with every node at
NaN from the first step, and the transient operating point then ran for more than 15 minutes. The same deck
converged a few layout changes earlier, and with rshunt of 1e8, 1e10 or 1e12 it failed alike. A .nodeset of
vdd12, vdd12d, vbp and vtail beside that of the ring let source stepping converge. The kick and these guesses
are now in one place, the benches' common include, scaled by en_static for the run from enable.

Merged fingers of the extracted core
------------------------------------

Magic writes each finger of a generated transistor as a device of its own: 733 of them in the ring core, 137 of
them dummies with every terminal on vss. The extracted core is now simulated with its parallel fingers merged
into one kit device each, which is 5.7 to 6 times faster. Merging them as one device of the summed width with ng
fingers lost 24% of the gate-drain capacitance, because the kit divides the outer fringe capacitance by ng.
They are merged as m copies of one finger instead, which gave the same current and capacitance as the separate
fingers. The kit's mismatch draws delvto and factuo over the square root of m times w times l, so the merged
device keeps the sigma of the whole area, but its one draw of dl and dw is no longer averaged over the fingers:
400 samples of four 3.8u/0.13u fingers gave a current sigma of 2.36% merged against 2.12% separate.

Follower outputs unequal and coupled
------------------------------------

The extracted ring gave -12 to +1 dB of fundamental rejection at the summing node, against 43 to 52 dB in the
schematic. The six follower outputs ran from the stages to the combiner cluster in wires of different length and
then as long parallel trunks in the combiner, so they carried 62 to 108 fF and up to 20.8 fF between outputs of
other phases, and the follower output resistance of about 300 ohm turned that into a phase error of several
degrees between taps. The combiner is now drawn as six equal slices (sink, coupling cap, tap and gate resistor)
in the order of the follower ports, the follower wires are equal in capacitance and 9 um apart, and each
follower riser has a vss shield beside its stage's ring risers. The followers now carry 53.0 to 53.4 fF with at
most 0.14 fF between them. Tap drain wires that first ran over other slices coupled 1.7 to 2.6 fF into the tap
gates, and now hang under the combiner row, so the three tap gates carry 19.11 fF each.

Third harmonic cancelled in the taps with the resized ring
----------------------------------------------------------

With the resized stage, the ring node's waveform changed, and at 160 uA a tap's third harmonic nearly cancelled
against the ring's own: the third harmonic at the summing node fell from 4.7 to 0.39 mV at tt code 16 in the
ring bench, and rose again on both sides (1.2 mV at 40 uA and at 480 uA). On the extracted core, the summing node
gave the following fundamental rejection, in dB, for tap idle currents of 20, 40, 80 and 160 uA: 14.8, 10.6,
not run and 8.8 at ff_hot code 31; 21.5, 16.7, 11.4 and 5.7 at ss_cold code 31; 32.4, 21.6, 15.3 and 12.3 at tt
code 31. The taps now idle at 20 uA, where the ring core's own row holds at every corner (14.8 to 37.4 dB). The
output rows still miss: the third harmonic at the summing node stays 0.2 to 1.2 mV, so the second harmonic that
the taps and the buffer leave is as large as the third at out.

Start bench setting the CI wall time
------------------------------------

The start bench took 22 to 23 minutes a corner, 555 ns at 2 ps after seven search runs of 20 ns, and set the
wall time of CI. The search now keeps each run and judges and writes the found and next codes from them, and the
start run ends at 515 ns and is stepped at 2 ps only over the en edge (0 to 7 ns), the ring's start and settling
(160 to 335 ns) and the reference window (474 to 515 ns), with the step left to the truncation error between
them. On the schematic of the first cross-coupled stage this moved the output frequency by 0.012% at most and the
settle time by under 1 ns, for 52 to 53% of the time. Coarse steps while the ring runs read its frequency about
0.24% low (the ss_cold settle time came out 305.2 ns against 314.8), so the measurement now refuses a settle time
or a window that was stepped coarser than 2 ps. ngspice once skipped a stop that came 2.5 ns after a coarse
stretch, and the leftover resume started a new run, which the measurement rejects, so the first stretch at 2 ps
now runs from 0. Trim runs of 16 ns read 0.070% of drift at ff_hot, because the bias loops settle for about 14
ns after the kick, so they stay at 24 ns.

On the resized extracted core, the start run at ff_hot then stopped at 122 ns with a timestep too small at
vrefpin, inside the stretch stepped coarsely while the regulator rose, in the CI run at commit 0bb0684. The
start run is now stepped at 2 ps throughout, which keeps the shorter search and the 515 ns run.

Trim search fooled by the growing swing
---------------------------------------

Search runs of 12.5 ns, measured over six periods from 6 ns, chose code 7 at ss_cold and 15 at tt on the resized
extracted core, where the true codes are 22 and 21, and the start bench then settled at 5.0 and 5.6 GHz. The
resized ring runs up to 8% fast while its swing still grows after the kick (1.62 GHz between 5 and 10 ns against
1.498 GHz from 10 ns at ss_cold code 0). The search measures over ten periods from 10 ns again, in 20 ns runs.

Out bench step
--------------

The out bench's 36 runs a corner set (codes 0 and 31 at three corners and 30 mismatch samples) took about 140
minutes of CPU at 1 ps steps, the largest share of CI. The same deck at tt code 31 (commit 6dd7aa0) at 2 ps gave
7.58 dB of fundamental and 8.72 dB of second-harmonic rejection against 7.52 and 8.76 at 1 ps, 10.95 mVpp of
swing against 11.01, 6.6224 GHz against 6.6234 and the same drift (0.016%), in 1 minute 47 s against about 3.5
minutes. The out bench now steps at 2 ps, like the trim, ripple and start benches.

Divided clock aliased at the sampler
------------------------------------

The calibration logic first took clk_div itself into the clk_ref domain to see it start. A ring at 4.8 GHz gives
clk_div at exactly 200 MHz, twice clk_ref, which a 100 MHz sampler sees as a steady level, so a running core could
end in the start time-out. clk_div is now divided by 16 in its own domain before the synchroniser, and the start
wait counts four toggles of that bit. The logic bench's case clock_twice_reference holds it, and sampling clk_div
or clk_div/2 makes that case fail (scratch copies of the logic).

Ripple bench's reference drifting at ss_cold
--------------------------------------------

In the CI run at commit 4650488 the ripple bench's reference window (12 to 20 ns) drifted by 0.0501% at ss_cold
code 0, against 0.05%, after the ring's kick was raised to 20 mV; it had been 0.044% in the run at 0bb0684. The
ripple now starts at 30 ns, so the reference is taken from 22 to 30 ns, and the run is 140 ns long. Run alone at
the three corners (`signoff sim signoff/kostep.toml ripple --corner C`), the drift is at most 0.024% and the
ripple moves the frequency by at most 0.22%.


Tap pairs: followers or pre-amplifiers
--------------------------------------

The tap pairs were first tried behind the followers of the single-tap combiner. With the followers' gain of about
0.67 the pairs saw about 320 mVpp of differential drive, under three switching ranges, so each stage now drives its
pair through a limiting pre-amplifier: an NMOS pair on its own tail with rppd loads, its inputs coupled from the
stage by cap_cmim and biased from one rhigh divider through two equal 20 kohm rhigh, and its outputs DC-coupled to
the tap pair's gates. The trials ran the out bench on the leaf schematics with their estimated wire loads (``make
trial``, then ``signoff sim build/trial.toml out --corner C --at code=N --samples 0 --schematic``) on commit
c505545 with the combiner of each row; the summing node's harmonics are peak-to-peak.

.. list-table::
   :header-rows: 1

   * - Combiner
     - Corner, code
     - Summing node h1, h2, h3, mVpp
     - Gate duty, %
     - Output frequency, GHz
   * - single taps behind followers (before)
     - tt 16
     - 0.036, 0.022, 1.27
     - 49.99 to 50.01
     - 5.633
   * - pre-amplifiers at 600 uA with 1.2 kohm loads, 100 fF couplings, pairs 20/0.13 um at 360 uA, 155 ohm loads
     - tt 16
     - 0.015, 0.021, 31.7
     - 49.99 to 50.01
     - 5.240
   * - the same
     - ff_hot 31
     - 0.013, 0.013, 11.9
     - 49.99 to 50.01
     - 6.368
   * - 200 fF couplings and 1.5 kohm loads
     - tt 16
     - 0.049, 0.128, 38.8
     - 49.94 to 50.02
     - 5.149
   * - the same
     - ff_hot 31
     - 0.014, 0.015, 18.7
     - 49.99 to 50.01
     - 6.276
   * - the same
     - ss_cold 0
     - 0.60, 1.35, 48.9
     - 49.44 to 50.18
     - 4.001

Twelve mismatch samples of the 200 fF version at tt code 16 gave at least 21.7 dB of fundamental and 18.5 dB of
second-harmonic rejection at the summing node (samples 7 and 10), with gate duties of 48.4 to 51.7% and phase
spacing errors up to 2.0 degrees. The drive was taken as the smallest peak-to-peak difference of a pair's two
gates over the window, and the switching range from a DC sweep of one pair on an ideal tail as the input at which
one side carries 98% of the tail (222 mV at tt, 199 mV at ss_cold, 242 mV at ff_hot). The drive was 4.2 ranges at
tt code 16, 5.6 at ss_cold code 0 and 3.4 at the weakest sample, but only 2.5 at ff_hot code 31, where the ring
swings 162 to 175 mVpp a node and a single pre-amplifier gains about 2 at the ring frequency. The pre-amplifier's
input pair of 2.4 um2 (an estimated offset sigma of 3.8 mV) and its couplings put about 35 fF on each ring node
against 11 fF for a follower, which slowed the ring by 8.6%. A two-stage pre-amplifier of the same current, a
cascoded input and 10 um taps were each worse.

Output swing at ff_hot
----------------------

The swing is smallest at ff_hot, where the ring swings least, the pair is least switched and the buffer gains
least. Attempts at ff_hot code 31, all with the pre-amplifier combiner above; variants were made by editing the
netlists of commits 729b3a2 (trial netlist), e96db2a and 823dbbd (drawn core, extracted) in scratch copies and run
with the out bench (2 ps before the out bench moved to 4 ps, 4 ps after).

.. list-table::
   :header-rows: 1

   * - Change
     - Netlist
     - Summing node h3, mVpp
     - Swing, mVpp
     - Supply current at ff_hot 31, mA
   * - none (600 uA pre-amplifiers, 360 uA pairs, 155 ohm)
     - trial
     - 19.5
     - 86
     - 14.4
   * - pre-amplifiers at 800 uA with 1.1 kohm loads
     - trial
     - 20.0
     - 91
     - 15.0
   * - pairs at 540 uA
     - trial
     - 20.7
     - 92
     - 15.0
   * - pairs 30 um wide
     - trial
     - 19.8
     - 87
     - 14.4
   * - pre-amplifier input at L 0.13 um
     - trial
     - 21.9
     - 95
     - 14.4
   * - summing loads of 200 ohm
     - trial
     - 23.4
     - 103
     - 14.4
   * - 800 uA pre-amplifiers with 250 ohm loads
     - trial
     - 27.2
     - 122
     - 15.0
   * - 800 uA pre-amplifiers with 200 ohm loads, buffer loads 20% higher
     - trial
     - 24.0
     - 121
     - 15.4
   * - 800 uA pre-amplifiers, 540 uA pairs, 290 ohm, buffer loads 30% higher, DAC of 10 units
     - trial
     - 32.5
     - 154
     - 15.9
   * - the same
     - extracted
     - 23.4
     - 114
     - 15.5
   * - the same with the DAC of 9 units (kept)
     - extracted
     - 25.3
     - 116
     - 16.0
   * - buffer loads 56% higher
     - extracted
     - 25.4
     - 97
     - 15.8
   * - buffer degeneration capacitor doubled
     - extracted
     - 25.4
     - 126
     - 16.0
   * - summing loads of 400 ohm
     - extracted
     - 27.8
     - 128
     - 16.0
   * - the same with pairs at 720 uA
     - extracted
     - 28.1
     - 130
     - 16.6
   * - buffer at a lower density with higher loads (Buffer gain at 6 GHz), 290 ohm, 540 uA pairs
     - extracted
     - 25.4
     - 152.5
     - 14.9
   * - the same with the vdd12d follower resized for the buffer's lower current
     - extracted
     - 25.3
     - 143.6
     - 14.7
   * - the same with 400 ohm summing loads
     - extracted
     - 27.8
     - 156.4
     - 14.7
   * - 720 uA pairs and 345 ohm summing loads (kept)
     - extracted
     - 26.6
     - 152.3
     - 15.3

The drawn core loses about 28% of the summing node's third harmonic against the trial netlist, because the six
drain wires and the slices' own wiring put about 45 fF on the summing node. Every lever left costs supply current
or moves the summing node's pole further under 6 GHz, and the supply current at tt code 31 is 14.1 mA against
15. With 345 or 400 ohm and 540 uA pairs the whole circuit's operating point failed at ss_cold code 31 (gmin and
source stepping, then the transient operating point), while 345 ohm with 720 uA pairs converged at every corner
and code tried, so the kept design is that one. It meets the swing at ff_hot with about 2 mV to spare (152.3 mVpp
at code 31, 174.8 at code 0).

Buffer gain at 6 GHz
--------------------

Three buffers were drawn to the plan's rules: a differential first stage on the summing and dummy nodes with a
resistor and capacitor between its sources, common-source stages after it, and every stage biased from a
constant-gm reference on rppd. The first cut at about 40 uA/um gained 4.8 at 6 GHz at tt and 4.1 at ff_hot, with
the gain at 6 GHz 0.56 to 0.7 of that at 2 GHz. The second ran every stage near 93 uA/um, neutralised the first
pair's Cgd and held its inputs at 15 fF; in its own small-signal bench (``benches/buffer_ac.sp``, summing and
dummy nodes driven in antiphase through 300 ohm and 40 fF) it gained 9.4, 8.5 and 6.5 at 2, 4 and 6 GHz at tt and
5.8, 5.5 and 4.4 at ff_hot, at 4.9 mA. Its common-source drains sat about 0.45 V above vss at ff_hot with
gate-source voltages near 0.8 V, on the edge of triode, so its gain fell by half from tt to ff_hot although the
reference held gm over R. A sweep of the reference resistor, the stage widths and the loads in the same bench
(scratch netlists) found more gain at 6 GHz at ff_hot at a lower density with higher loads. The kept cut has a 4
kohm reference, stages 25% wider and loads 1.8 times the second cut's: 21.5, 14.5 and 8.7 at 2, 4 and 6 GHz at
tt at 3.6 mA, with 14.6 and 15.0 fF on the two inputs (``make buffer-ac``), and 13.9, 10.3 and 6.6 at ff_hot and
28.7, 17.5 and 9.8 at ss_cold (the same deck on each corner's models, scratch copies). Changing the first stage's
degeneration moved the gain at 6 GHz by at most 3%. At these densities a stage that drives an equal stage is
limited by capacitance to a gain of about 2 to 3 at 6 GHz and each stage's pole sits near 5 to 6 GHz, so the gain
at 6 GHz stays 0.35 to 0.45 of that at 2 GHz; five stages gave less, loads that rise with frequency gave at most
2.3, and stronger high-pass couplings peaked near 4 GHz. The plan's buffer targets (a gain at 6 GHz of twice that
at 2 GHz and at least that at 4 GHz, and 10 at ff_hot) are not met. The buffer takes about 9 dB off the fundamental
rejection and about 4 dB off the second harmonic's against the summing node, whose rejection without mismatch is
30 dB or more.

Couplings and the out bench's settling
--------------------------------------

With the out bench shortened to 30 ns (15 ns before its window), the pre-amplifiers' input couplings (20 kohm
with about 240 fF, 4.8 ns) had not settled at ss_cold: the gate duty ran 47.9 to 50.7% and the second-harmonic
rejection at out fell to 19.0 dB at ss_cold code 0, against 30.8 dB with 25 ns of settling (trial netlist). Bias
resistors of 10 kohm settled it (40.9 dB) but loaded the ring enough to cut the swing at ff_hot code 31 from 150
to 122 mVpp. The couplings keep 20 kohm and the out bench keeps 25 ns of settling.

Trim and model windows drifting at ss_cold
------------------------------------------

With the pre-amplifiers, the trim bench's 24 ns runs drifted by 0.051 to 0.056% across their last 10 ns at
ss_cold for codes near 31 (code 0: 0.008%), against the 0.05% of the own row, while the couplings and vx still
settled. The trim runs and the model bench's transients now run 30 ns, and measure over the last 10 ns as
before.

Ring slowed by the pre-amplifiers
---------------------------------

The pre-amplifiers' inputs put about 35 fF on each ring node. On the trial netlist the ring ran 8.6% slower, and
the drawn core with the DAC reference of 11 units gave only 5.93 GHz at tt code 31, under 6.0 GHz. The DAC
reference is now 9 units, which raises every tail current by 22% and keeps the base and bit units, so the range
ratio and the largest step are unchanged. The drawn core then gives 6.29 GHz at tt code 31 and 6.137 GHz at
ss_cold code 31 (trim bench).

vdd12d above vdd12
------------------

With the buffer and divider drawing about 5.9 mA, the vdd12d follower of 340 um at L 0.45 um ran at a lower gate
drive than the in-loop follower of 1100 um at L 0.8 um, and vdd12d sat 44 to 49 mV above vdd12 at code 31 (trial
netlist), against the budget of 40 mV. The follower now has the in-loop follower's length and its current density
at mid code. It was first sized 860 um for 5.9 mA; with the buffer at 3.6 mA vdd12d again sat up to 51 mV above
vdd12 (ss_cold code 31), and at 645 um for 4.6 mA it sits -24 to +28 mV from vdd12 over the corners and codes on
the drawn core.

Operating points that failed
----------------------------

With the DAC reference of 10 units the stage bench's operating point failed at tt (gmin and source stepping, then
"timestep too small"), and with the buffer's new reference the out bench's failed at ss_cold code 31. The stage
bench now sets the rails, vbp and vtail as nodesets, and the whole-circuit benches also set the buffer's reference
nodes (nbias and pbias). A guess at the summing node and the pairs' gates, or more gmin and source steps, did not
help the failing variants of the summing load above.

Drive wires of one length with square couplings
-----------------------------------------------

The layout places each slice where its two drive wires come out of one length. With couplings of 11.5 by 11.5 um
no such place lies right of the supply spines, and the script stopped. The couplings are drawn 8.2 by 16.1 um,
the same area, which brings their top plates close enough to the slice's middle.

Planted combiner fault
----------------------

A fully switched pair steers its whole tail whatever its width, so the planted tap of another width moved no row
and has been removed. The planted fault is now the second slice's two drive wires crossed, in the schematic and
the layout alike (``tests/faults/combiner_crossed_drive.patch``). Its phase turns by 180 degrees. On the drawn
core at tt code 31 it gave -12.8 dB of fundamental rejection at out, with 354 mVpp of fundamental at the summing
node (commit e96db2a with the patch, ``signoff sim signoff/kostep.toml out --corner tt --at code=31 --samples 0``).

Replica OTA at code 31
----------------------

The replica holds the load drop at 400 mV by pulling vbp lower as the tail current rises. At code 31, vbp is 0.17
to 0.34 V over the corners with the DAC of 9 units (0.20 to 0.37 V with 11 units), under the 0.3 V that the plan
gives at ss_cold, and the OTA's input pair is 0.07 to 0.10 V into triode there. The replica loop still has 84 to
86 degrees of phase margin at code 31; the lower loop gain at code 31 is left as it is.
With the kept ring and the DAC of 8 units (CI at commit 1de6a38), vbp at code 31 is 0.14 to 0.23 V, the OTA's
input pair is 0.12 to 0.18 V into triode and its tail up to 34 mV at ss_cold, and the replica loop has 90 to 92
degrees of phase margin there; at code 0 vbp is 0.29 to 0.40 V with 76 to 78 degrees.

Out bench at 4 ps
-----------------

At tt code 16 on the drawn core (commit e96db2a), the out bench at 4 ps gave 29.26 dB and
43.11 dB of rejection, 556.9 mVpp of swing and 5.1007 GHz, against 29.33 dB, 43.17 dB, 560.4 mVpp and 5.1025 GHz at
2 ps, in 44 s against 80 s. The out bench's 44 runs in CI (rows, 30 samples and the crossed-drive fault) made the
largest share of CPU time, so it now steps at 4 ps. The trim, ripple and start benches, whose figures are
frequencies to 0.05%, keep 2 ps.

Mismatch with the tap pairs
---------------------------

Thirty samples of the whole circuit with the drawn core at tt code 16 (commit b121c37, ``signoff sim
signoff/kostep.toml out --corner tt --at code=16 --samples 30``) gave 7.6 to 34.4 dB of fundamental and 10.2 to
32.5 dB of second-harmonic rejection at out, with 4 and 12 samples under the limits. The summing node carried 3 to
14 mVpp of fundamental and 1.2 to 12 mVpp of second harmonic against 0.8 and 0.6 mVpp without mismatch, with
phase spacing errors up to 3.2 degrees and gate duties of 48.1 to 52.9%. A phase spacing error of 3 degrees alone
leaves the fundamental about 25 dB under the third harmonic at full switching, so most of it comes from pairs that
are not fully switched: each pair's current then follows its own stage's swing and its pre-amplifier's gain,
which the samples spread, and its fundamental no longer equals the others'. The buffer then gains 1.7 times more
at 2 GHz and 1.6 times more at 4 GHz than at 6 GHz (in the samples' median), which takes another 4 to 5 dB off
each rejection. Two changes that switch the pairs harder were run with the same 30 samples (scratch netlists of
commit b121c37): pre-amplifier loads of 1.45 kohm gave 6.3 dB and 10.3 dB at worst (27 of 30 samples run) and
drifted 0.065% at ss_cold code 31, and tap devices of 30 um gave 6.8 dB and 10.0 dB (20 of 30 run). Both rows stay
open. The levers left are a second limiting stage in each pre-amplifier, pre-amplifier input pairs of four times
the area to halve their offset, and a buffer whose gain does not fall from 2 to 6 GHz, each of which costs ring
load, supply current or the swing at ff_hot.

Pre-amplifier offset loop
-------------------------

Three sample decks of the out bench with the worst rejections (samples 5, 24 and 30 of a 30-sample run at tt code
16 on commit 73d4ece) were run again with the mismatch of one group of devices switched off (``mm_ok=0`` in scratch
copies). This also redraws the other devices' samples, so the figures only point at a cause. With the whole
combiner's mismatch off, the second-harmonic rejection of sum minus dummy rose from 16.1 to 18.5 dB to 34.0 to 46.3
dB, and with only the pre-amplifiers' input pairs off to 21.4 to 33.4 dB, more than with the tap pairs, their
loads, tails or couplings off (at most 24.8 dB). The couplings remove the ring's DC offsets, but the
pre-amplifier's own offset still moves the crossings at the pairs' gates.

A DC loop was tried in its place: each pre-amplifier input was biased from the opposite output through 60 kohm of
rhigh instead of the bias divider, so that each side is a diode at DC and the offset at the output shrinks by the
pre-amplifier's gain at the ring frequency. The loop was drawn in the slices as well (``kostep_ring`` passed DRC,
LVS and its ring bench with it). Thirty samples at tt code 16 (``signoff sim signoff/kostep.toml out --corner tt
--at code=16 --samples 30`` on a working copy of commit 73d4ece, and the trial netlists with 12 samples) gave the
following worst figures. The sum-minus-dummy figures of the extracted loop cover 29 samples, because sample 30's
waveform was not kept.

.. list-table::
   :header-rows: 1

   * - Netlist, bias
     - Samples
     - Worst fundamental and second-harmonic rejection at out, dB
     - Worst of sum minus dummy, dB
     - Gate duty, %
   * - trial, divider
     - 12
     - 11.3, 12.1
     - 19.9, 15.8
     - 48.53 to 51.54
   * - trial, offset loop
     - 12
     - 11.9, 17.2
     - 18.7, 21.5
     - 48.96 to 50.68
   * - extracted, divider
     - 30
     - 7.7, 10.2 (4 and 12 samples under the limits)
     - 17.4, 16.1
     - 48.13 to 52.90
   * - extracted, offset loop
     - 30
     - 7.6, 15.7 (5 and 8 samples under the limits)
     - 15.6, 19.3
     - 49.05 to 50.66

The loop narrowed the gate duty and raised the worst second-harmonic rejection by 5.5 dB, left the fundamental
rejection where it was, and cost the output swing at ff_hot code 31: 141.2 mVpp against 152.3, because the
resistors carry the opposite output's 2 GHz back to the input and the ring node (the other corners at codes 0 and
31 met every out row). Variants at ff_hot code 31, made by editing scratch copies of the extracted decks:

- 120 kohm: 154.9 mVpp, but the loop had not settled within the out bench's 25 ns, with a gate duty of 47.4% and
  15.2 dB of second-harmonic rejection at ss_cold code 0 without mismatch.
- two 30 kohm with 200 fF to vss between them: 147.0 mVpp.
- 60 kohm with pre-amplifier loads of 1.2 kohm: 150.8 mVpp.
- the filtered loop with 1.2 kohm loads: 157.5 mVpp, but the operating point failed at ss_cold code 31 (gmin and
  source stepping, then a time step too small). With nodesets at the pre-amplifiers' nodes source stepping
  converged, but that corner then gave 22.0 and 24.9 dB and a gate duty of 49.83 to 50.25% without mismatch, so
  the loop had not settled.

No variant met the second-harmonic row over the samples and kept the swing at ff_hot with the ring as it was.
The loop does not touch what limits the fundamental rejection: the ring's phase spacing (up to 2.6 degrees in
these samples), the partly switched pairs and the buffer's gain falling from 2 to 6 GHz. Once the ring swung more
at ff_hot (Ring swing at ff_hot from the cross pair), the 60 kohm loop was taken in.

Length mismatch of the ring loads
---------------------------------

The kit draws the length error of a device once for each instance, with a sigma of 2 nm whatever its width and
fingers, so every device at 0.13 um carries about 1.5% of current mismatch on top of its threshold mismatch.
Scratch copies of the worst sample decks were run with the length and width sigmas of one group of devices set to
1e-15 in a renamed copy of the kit's device, which keeps every other random draw in place (setting a sigma to zero,
or mm_ok=0, moves the later draws and gives another sample). For sample 5 of the 30 at tt code 16 (commit 73d4ece),
fundamental rejection at out went from 7.7 dB to 16.3 dB with only the length error of the stage and replica loads
off, and the tap phases' spacing error from 2.42 to 0.78 degrees, against 8.6 dB for the tap pairs and no change
for the pre-amplifiers and the buffer. The loads set each stage's delay, so their length error sets the phases'
spacing.

Loads of twice the length and width (0.26 um) gave 14.6 dB at worst over the six worst samples, and loads of 0.2
um at 1.54 times the width 13.2 dB, but the ring ran 10% and 5% slower at code 16 (edited copies of the extracted
decks). With the DAC reference at 8 units to win back the frequency, the stage
gained less at ff_hot, and the swing at ff_hot code 0 fell to 137 and 109 mVpp against 150 (loads of 36 um at
0.26 um and 28.2 um at 0.2 um, drawn and extracted,
``signoff sim signoff/kostep.toml out --corner tt,ss_cold,ff_hot --at code=0,31 --samples 0``).

Ring swing at ff_hot from the cross pair
----------------------------------------

The cross tail of nine units against the input tail's ten left the stage a gain of 2.7 at ff_hot against the
budget of 4, and the output swing there about 2 mV above its limit. Two more fingers of the unit device on the
cross tail (29 against 30) raised the swing at ff_hot to 178 and 192 mVpp at codes 31 and 0, against 152 and 175,
with every corner's operating point converging and no DC state at ss_cold code 0 (edited copies of the extracted
decks of commit 73d4ece). Drawn that way, the ring ran 3% slower, 5.94 GHz at ss_cold code 31, and with the DAC
reference at 8 units the operating point failed at ss_cold at both codes. A cross pair of 16 um against 20 won
7.5 to 10% of frequency back, but the swing at ff_hot fell to 89 to 99 mVpp. In the CI run at commit 1de6a38 the
kept stage gains 3.56 at ff_hot, still under the budget of 4 (own stretch row stage_gain_budget).

The kept ring combines them: loads of 24.9 um at 0.2 um, 29 cross-tail fingers, an input pair of 20 um (20% less
capacitance on the previous stage) and the DAC reference at 8 units, with the pre-amplifiers' offset loop and pair
tails of 540 uA (27 units) to hold the supply current. On the drawn and extracted core (the working copy committed
as 95ec015, ``signoff sim signoff/kostep.toml out --corner tt,ss_cold,ff_hot --at code=0,31 --samples 0``) code 31
gives 6.14, 6.16 and 6.20 GHz at tt, ss_cold and ff_hot, the swing is at least 306 mVpp, and the supply current at
tt code 31 is 14.3 mA. Thirty samples at tt code 16 (``signoff sim signoff/kostep.toml out --corner tt --at code=16
--samples 30``) gave the following worst figures.

.. list-table::
   :header-rows: 1

   * - Ring and combiner
     - Worst fundamental and second-harmonic rejection at out, dB
     - Samples under 12 and 20 dB
     - Worst of sum minus dummy, dB
   * - before (commit 73d4ece)
     - 7.7, 10.2
     - 4, 12
     - 17.4, 16.1
   * - kept ring, bias divider
     - 12.1, 15.7 (29 samples; sample 21's operating point failed)
     - 0, 13
     - 24.3, 19.7
   * - kept ring and offset loop
     - 14.7, 14.4
     - 0, 1
     - 22.2, 18.8

The one sample under the second-harmonic limit (sample 2, 14.4 dB) has its gates' duty within 49.86 to 50.02%,
so its second harmonic comes after them. With the tap pairs' mismatch off in the same way as above it gave 29.5
dB, and with only their threshold and mobility terms off 20.4 dB. Tap pairs of 0.2 um length raised it to 16.7 dB
but lowered the fundamental rejection of samples 1 and 13 by 1.5 to 1.8 dB and cost a quarter of the swing at
ff_hot, so they stay at 0.13 um. The third slice's pair alone accounts for it (23.5 dB with only that pair's
mismatch off). Pairs of 30 um at 0.2 um gave 17.0 dB but lowered samples 1, 13 and 24 to 13.4 to 13.9 dB of
fundamental rejection, and pairs of 30 um at 0.13 um or pair tails of 360 uA left it at 14.7 dB.

Operating point with the kept ring
----------------------------------

Sample 21 of the first 30-sample run of the kept ring failed gmin and source stepping and then the transient
operating point. The ring's balanced common mode had moved from 1.07 to about 1.10 V, and with the benches' guess
at 1.09 V it converged by Newton alone. The trim bench at ss_cold then lost the operating point in its search, and
the out bench's operating point failed at ss_cold codes 25 and 27. Near gm_x R of 1 the ring left free has several
solutions close together, and which codes fail moved with every change tried: with a guess at the pair gates, 1 of
the 32 codes at ss_cold failed with the 20 mV kick, 1 with 10 mV (and 3 more only through the transient operating
point), 8 with 4 mV, and 6 with the ring's guess at 1.10 V (operating points alone, from the out bench's deck at
each code, tt and ff_hot converging at every code). Holding all six ring nodes with .ic made all 96 operating
points converge, but holding them at one common mode left the couplings to settle after the start, and out drifted
by up to 0.095% at ss_cold code 0. The ring is now held near the state that the kick gives the other two stages in
a free solution (the second stage 80 mV and the third 220 mV off balance, both a little under the first stage's
common mode): every one of the 96 operating points converges, and out drifts by at most 0.041% over the corners at
codes 0 and 31.

Offset loop and the benches' settling
-------------------------------------

The offset loop's 60 kohm with the couplings' 240 fF settle in about 14 ns, and the model bench's 30 ns runs
drifted by 0.051% over their last 10 ns at ss_cold against the own row's 0.05%. Resistors of 20 kohm settled it
(0.045%) but loaded the ring at ff_hot, whose swing fell to 154 mVpp at code 0. The trim and model runs now last 36
ns (0.028% at ss_cold in the model bench), which adds about a fifth to their time and leaves the start bench the
longest in CI.

DAC range with the kept ring
----------------------------

With the stronger cross pair and the longer loads, the frequency follows the tail current less closely (alpha of
0.55 to 0.63 over the corners, model bench of ``make model-params`` at commit 1269382), so the DAC's 39 base units
now give a range of 1.37 to 1.43 to 1 against 1.42 to 1.45 before (CI at commit 3736ab6), under the specification's
1.45 to 1 at ff_hot. 6.0 GHz stays inside the range at every corner with 2.3 to 3.5% to spare at code 31, and the
largest step is 1.56%. Fewer base units would widen the range at the cost of step size and of the margin at code
31; that was not done in this change.

Second harmonic of one sample
-----------------------------

In the CI run at commit 1de6a38 only sample 2 of the 30 misses the second-harmonic row (14.4 dB at out, 18.8 dB
between the summing and dummy nodes). Scratch copies of its deck with one device's mismatch terms set to 1e-15 (as
in Length mismatch of the ring loads) gave 18.7 dB with the third slice's tap device clean, 17.0 dB with its dummy
device clean and 23.5 dB with both, and with both devices 18.3 dB for only their threshold and mobility terms
clean and 17.4 dB for only their length and width terms. Both terms of both devices add to that pair's offset.

The sensitivity was taken from the deck without mismatch at tt code 16 with a DC source in series with the third
slice's tap gate: 5 mV gave 28.7 dB and 10 mV 23.5 dB at out, against 42.1 dB without it. A shifted threshold moves
both crossings of the pair's current, and because the pairs switch over a fair part of each period, the third
harmonic at the summing node is about half of a square wave's, so the same shift weighs about twice as much against
it, and the buffer takes 4.4 dB more. Sample 2's pair therefore carries the equivalent of 25 to 30 mV, far more
than the 3.4 mV sigma of its threshold terms alone; its length and width terms, which at 0.13 um also move the
threshold, add about as much (above). The levers are a drive with a steeper crossing (a second limiting stage in
each pre-amplifier, about 0.2 to 0.8 mA more), tap pairs longer than 0.13 um at a width that keeps the
pre-amplifier's pole (0.2 um at 20 and 30 um was tried, above), and a buffer that gains no more at 4 GHz than at 6
GHz, which alone would add 4.4 dB.

Common mode at the buffer input
-------------------------------

In the 30 samples with the bias divider, the sum of the summing and dummy nodes carried 3.0 to 16.9 mVpp of 2 GHz,
and out's 2 GHz over the differential 2 GHz at the buffer input ranged from 2.2 to 40.4, where the differential
drive alone gives about 10.7. The buffer's bench now also drives both inputs in phase (``make buffer-ac``): 11.0 at
2 GHz and 6.2 at 4 GHz at tt, against 21.5 and 14.5 in antiphase. The first stage passes 0.69 of the common mode
against 1.33 of the differential signal to drain1a at 2 GHz, because its two tail devices sit just in triode (0.25
V across them against a saturation voltage of 0.29 V at tt) and their gate node follows the sources through Cgd,
and the chain after drain1a is single-ended. Trials on scratch netlists of the buffer alone, in the AC bench at tt,
ff_hot and ss_cold:

- shorter tails (10u/0.3u) lowered the common-mode gain only from 11.0 to 10.1 at tt.
- a differential second stage with a shared tail cut it about 30-fold (0.22 at tt, 0.38 at ff_hot), but gained
  7.0, 5.1 and 8.0 at 6 GHz at tt, ff_hot and ss_cold against 8.7, 6.6 and 9.8, drew 3.8 mA and left its tail 0.15
  V in triode at ff_hot. A wider pair at a lower density gained 6.6 at tt.
- cross-coupled PMOS loads on the first stage lowered the common mode from 10 to 8.6 and the 6 GHz gain from 8.5
  to 6.9.
- a degeneration capacitor of 90 or 45 fF in place of 185 fF, twice the degeneration resistor, and 3 kohm gate
  resistors on the couplings (high-pass corners near 1 to 2 GHz) raised the ratio of the 6 GHz to the 2 GHz gain
  from 0.40 to at most 0.45 at tt, always with less gain at 6 GHz.

Stacked as tail, pair and resistor load on 1.2 V, a differential stage at these densities gains less at 6 GHz than
a common-source stage, and the output swing at ff_hot, with about 2 mV to spare, rules each trial out. The buffer
stays as it is.

Supply spines of the slices
---------------------------

The slices take vdd12 and vss through two metal4 spines of about 160 um from stage 1's ports. At 1.2 um wide each
was about 14 ohm (0.103 ohm a square) for the slices' 4.6 mA, about 60 mV on each rail, which the extraction does
not show because it gives capacitance only. The spines are now 2.6 um wide (about 6 ohm, 29 mV); 3 um put one of
them 0.21 um from another metal4 line (M4.b). The drop is not simulated.

6.0 GHz out of the code range when hot
--------------------------------------

The three corners pair slow transistors with cold and fast ones with hot, so no run had typical or slow transistors
at 85 C, where the ring is slowest. There code 31 gave 5.900 GHz at tt and 5.676 GHz at ss_cold (3.0 V, worst-case
passives), 1.67% and 5.40% under 6.0 GHz (``signoff sim signoff/kostep.toml trim --corner tt,ss_cold --at temp=85``
on the circuit of commit 3d1a50b). At tt code 31 the output fell from 6.138 GHz at 27 C to 5.897 GHz at 85 C, about
0.07% a degree (out bench, same circuit). The replica's lv OTA could not pull vbp below 0.11 to 0.23 V at code 31,
so the load dropped 453 to 510 mV there and the ring slowed most at the top codes.

Scratch copies of the out bench's decks on the extracted core of commit 3d1a50b, with device lines edited and no
layout change, gave these figures at code 31. The ideal loop is a controlled source driving vbp from the replica's
output and vx, set to hold the drop at 400 mV or a little above.

.. list-table::
   :header-rows: 1

   * - Replica and loads
     - Drop at ff_hot, mV
     - Swing at ff_hot, mVpp
     - ss_cold at 85 C, GHz
   * - lv OTA (before)
     - 486
     - 306
     - 5.673
   * - ideal loop at 400 mV
     - 396
     - 95
     - 6.337
   * - ideal loop, 20, 40 and 60 mV above
     - 416, 435, 455
     - 155, 207, 252
     - 6.190, 6.060, 5.945
   * - lv OTA, loads 1.4 times wider
     - 432
     - 17
     - 6.217
   * - lv OTA, loads 1.4 times wider, cross pair 32 um
     - 432
     - 326
     - 5.190
   * - hv OTA pair 4/0.45 um
     - 428
     - 187
     - 6.015
   * - hv OTA pair 8/0.45 um, DAC base 42 units
     - 432
     - 184
     - 6.125

Holding the drop at 400 mV wins the frequency back, but the stage gain at ff_hot code 31 rests on the drop above
400 mV, and there the swing falls under its limit. Wider loads hold the drop with the old OTA, but for a given drop
they run nearer saturation, where a triode load's small-signal resistance at the balanced point is lower, so the
stage gains less at every code: at 1.4 times the ring stopped at ff_hot and at tt 85 C at code 0, and 1.2 and 1.3
times with the ideal loop stopped it at ff_hot. Wider cross pairs (24 to 32 um) won the swing back only by losing
more frequency than the loads won. The lv OTA itself cannot go lower, because its pair's sources sit about a
threshold under the replica's 0.8 V: a narrower pair (0.5 um) or twice its tail current still left 484 to 495 mV
at ss_cold and 85 C (``rep_loop`` operating points on scratch netlists).

The OTA's input pair is now an sg13_hv_nmos of 8/0.45 um. Its higher threshold lowers the tail node, and the OTA
pulls vbp down to about 0.08 V with its tail in triode, where the replica loop keeps 8.5 to 45 dB of DC gain and 62
to 105 degrees of phase margin at the crossings. Other hv pairs of 2 to 16 um at 0.45 to 2 um, and tails 2 and 4
times wider, gave drops at ss_cold and 85 C within 10 mV of the kept pair's. A pair of 4/0.6 um brought the loop's
unity-gain frequency down to 10 to 35 MHz, and the out bench then drifted by 0.081% at ss_cold code 0; the kept
pair runs at 17 to 111 MHz. The DAC base went from 39 to 42 units for the margin at code 31 when slow and hot. The
drop at code 31 is then 412 to 435 mV at the three corners, but 443 to 453 mV at 85 C with typical and slow
transistors, where the loads would need vbp of about 0.06 V for 400 mV; that stands in ``signoff/pending``
(replica_drop_hot). The lower drop at the top codes costs swing and gain at ff_hot code 31 (306 to 189 mVpp, stage
gain 3.56 to 2.95), both inside their limits. In the CI run at commit 30fbc19 the trim search lands within 0.38% of
6.0 GHz at the three corners and within 0.33% at the other end of the temperature range, and ``make range`` at the
same commit gives at least 6.11 GHz at code 31 and at most 4.90 GHz at code 0 over every crossing of 3.0 and 3.6 V
with -20 and 85 C. The new devices also changed the order of the mismatch draws: over the 30 samples the
fundamental is rejected by 12.9 dB at worst and the second harmonic by 16.6 dB (samples 3 and 13 under 20 dB),
against 14.7 and 14.4 dB in the earlier draw.
