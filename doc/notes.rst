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
