KOSTEP datasheet
================

KOSTEP is a self-calibrating triple-push ring VCO that gives 6.0 GHz for the serial readout lane of a CMOS image
sensor, in IHP SG13G2. A three-stage differential ring runs at 2.0 GHz. Each stage switches a differential tap
pair through a limiting pre-amplifier, and the three pairs, 120 degrees apart, steer their currents into one
summing node, so the fundamental and second harmonic of the ring cancel there and its third harmonic adds. A 5-bit tail-current code sets the frequency, and the calibration logic ``kostep_cal`` finds the
code at power-up by counting the ring divided by 24 against a 100 MHz reference. The 1.2 V side runs from an
on-chip regulator on the shared 3.0 to 3.6 V rail.

.. code-block:: text

     vref ---> [ldo] --- vdd12 (ring side) -----------+   vdd12d (buffer, divider)
     en -----> [ldo]        |                         |
     vdd33 --> [ldo]        |                         |
     iref ---> [bias] --> [dac] --> vtail --> [stage] x3 --> [combiner] --> [buffer] --> out (30 fF)
     ifine --> [bias]        ^                  ^   |   phases p1 p2 p3
     code[4:0] --------------+      [replica] --+   |
                                     vbp            +--> [div8] --> clk_div --> [kostep_cal] --> code[4:0]
                                                                   clk_ref, rst_n, start --^     done, error

Ports
-----

.. list-table:: ``kostep``
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Description
   * - vdd33
     - supply
     - 3.0 to 3.6 V
     - shared rail
   * - vss
     - ground
     - 0 V
     -
   * - en
     - input
     - 1.2 V CMOS
     - starts the regulator and the core
   * - vref
     - input
     - 1.2 V
     - reference for the regulator and the replica
   * - iref
     - input
     - 20 uA into the pin
     - bias current for every mirror
   * - ifine
     - input
     - 0 to 20 uA into the pin, 10 uA at mid-range
     - fine tuning current
   * - code[4:0]
     - input
     - 1.2 V CMOS
     - coarse tail-current code, from ``kostep_cal``
   * - out
     - output
     - 6.0 GHz into 30 fF
     - triple-push output
   * - clk_div
     - output
     - 1.2 V CMOS
     - ring phase 1 divided by 8, 250 MHz at 6.0 GHz

.. list-table:: ``kostep_cal`` (1.2 V logic supply)
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - clk_ref
     - input
     - 100 MHz reference
   * - rst_n
     - input
     - asynchronous reset, active low
   * - start
     - input
     - a rising edge starts a calibration
   * - clk_div
     - input
     - divided ring clock, asynchronous to clk_ref
   * - code[4:0]
     - output
     - the code, 16 after reset
   * - done
     - output
     - high once the code is final
   * - error
     - output
     - high if the divided clock was not seen, with the code at 16

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - vdd33
     - 3.0 to 3.6 V, with up to 100 mV of 10 MHz ripple
   * - temperature
     - -20 to 85 C
   * - vref, iref
     - 1.2 V, 20 uA
   * - ifine
     - 0 to 20 uA, 10 uA during calibration
   * - out load
     - 30 fF
   * - clk_ref
     - 100 MHz

Calibration
-----------

After reset the code is 16. A rising edge on start begins a calibration, whatever the order of en and start. The
logic first waits until it has seen the divided clock run: clk_div is divided by 16 in its own domain, and four
toggles of that bit must pass the synchroniser within 1024 reference cycles of start, or the calibration ends with
done and error high and the code at 16. It then waits 64 reference cycles for the core to settle and searches the
code from its MSB down. Each trial waits 16 cycles after the code change and counts rising edges of clk_div in a
window of 160 reference cycles (400 counts at 6.0 GHz, 0.25% a count). A count above 400 clears the bit. After bit
0 the found code and the next one are counted again, and the one whose count is nearer 400 is kept (the found
code on a tie). At code 31 there is no next code. The window is opened and closed in the clk_ref domain, passed
to the clk_div domain through two flops and back again, and the count is read once the returned close has come
back. If it does not come back within 32 cycles, the calibration ends with error. A start edge during a
calibration is ignored, and one after done starts a new calibration from code 16.

The code is not corrected after done. The frequency at a held code falls as the temperature rises, so a
calibration must be started again after the temperature has moved. At tt and 3.0 V, code 31 gives 6.795 GHz at -20
C and 6.391 GHz at 85 C and code 0 gives 4.700 and 4.581 GHz (``make range`` at commit 30fbc19, out bench on the
extracted core with the other blocks as schematics), about 0.06% and 0.02% per degree. Near the top codes the 1.5%
allowed after calibration (row calibrated_error) is therefore used up by a change of about 26 C. At tt and 3.3 V
the calibration (model with the real FSM) ends at code 21 at 27 C and at code 24 at 85 C (clean-clone CI run at
commit 30fbc19). The supply moves a held code's frequency by 0.35% or less from 3.0 to 3.6 V in the same
``make range`` run.

.. list-table:: Calibration timing with the divided clock running at start (logic bench, tt)
   :header-rows: 1

   * - Step
     - clk_ref cycles
   * - clock seen, then settle
     - about 80
   * - each trial (code wait, window, close)
     - about 180
   * - whole calibration, seven trials
     - 1326 to 1339
   * - whole calibration ending at code 31, five trials
     - 980 to 987
   * - no divided clock, to error
     - 1028

Electrical characteristics
--------------------------

The table gives every row of the specification, and the project's own rows (budgets, the frequency rows at the
other end of the temperature range, the replica's load drop and bench validity), with the worst figure at each
corner over the codes that the row names (for a row with two limits, the figure nearest either), from the
clean-clone run of ``bash .ci/run`` at commit 30fbc19, which runs ``signoff run signoff/kostep.toml`` and ``signoff
run signoff/kostep_ring.toml``. It was printed by ``python3 tools/results_table.py --rst`` from the values of that
run. Corners: tt at 3.3 V and 27 C; ss_cold at 3.0 V, -20 C, slow MOS, worst-case resistors and capacitors; ff_hot
at 3.6 V, 85 C, fast MOS, best-case passives. The rows ending in _hot run at 85 C and those ending in _cold at -20
C, each at its corner's supply and passives. The mismatch rows are the worst of 30 samples at tt code 16. The last
column says where each figure comes from: the whole circuit with the drawn and extracted core ``kostep_ring`` and
the other blocks as schematics, the extracted core alone, the model, or the logic. Rows marked (stretch) are
printed and gate nothing.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Unit
     - Netlist
   * - startup
     - at most 500
     - 265.7
     - 328.7
     - 233.6
     - ns
     - extracted kostep_ring with schematic blocks
   * - main_typical
     - 5.94 to 6.06
     - 5.986
     - 
     - 
     - GHz
     - extracted kostep_ring with schematic blocks
   * - main_corners
     - 23.9 to 24.1
     - 24
     - 24
     - 24
     - x
     - extracted kostep_ring with schematic blocks
   * - trim_error
     - at most 1
     - 0.1884
     - 0.3715
     - 0.09954
     - %
     - extracted kostep_ring with schematic blocks
   * - fundamental_rejection
     - at least 12
     - 26.35
     - 27.76
     - 22.37
     - dB
     - extracted kostep_ring with schematic blocks
   * - fundamental_rejection_mismatch
     - at least 12
     - 12.9
     - 
     - 
     - dB
     - extracted kostep_ring with schematic blocks
   * - second_harmonic_rejection
     - at least 20
     - 38.03
     - 30.87
     - 32.86
     - dB
     - extracted kostep_ring with schematic blocks
   * - second_harmonic_rejection_mismatch
     - at least 20
     - 16.55
     - 
     - 
     - dB
     - extracted kostep_ring with schematic blocks
   * - swing
     - at least 150
     - 385.1
     - 457.8
     - 189.1
     - mV
     - extracted kostep_ring with schematic blocks
   * - supply_ripple
     - at most 0.5
     - 0.1659
     - 0.1999
     - 0.1367
     - %
     - extracted kostep_ring with schematic blocks
   * - calibrated_error
     - at most 1.5
     - 0.4391
     - 0.4178
     - 0.2374
     - %
     - model with the real FSM, parameters from the extracted kostep_ring with schematic blocks
   * - supply_current
     - at most 15
     - 14.51
     - 
     - 
     - mA
     - extracted kostep_ring with schematic blocks
   * - regulator_phase_margin
     - at least 45
     - 78.03
     - 78.5
     - 77.59
     - deg
     - extracted kostep_ring with schematic blocks
   * - model_agreement
     - at most 2
     - 0.367
     - 0.01096
     - 0.6444
     - %
     - model against the extracted kostep_ring with schematic blocks
   * - code_step
     - at most 2
     - 1.533
     - 1.595
     - 1.437
     - %
     - model, with the DAC's simulated tail currents
   * - stage_gain
     - at least 2.5
     - 
     - 5.182
     - 
     - V/V
     - extracted kostep_ring with schematic blocks
   * - replica_phase_margin
     - at least 45
     - 70.51
     - 68.26
     - 71.64
     - deg
     - extracted kostep_ring with schematic blocks
   * - logic_bench
     - at most 0
     - 0
     - 
     - 
     - 
     - model and RTL in Icarus
   * - logic_reset
     - at most 0
     - 0
     - 
     - 
     - 
     - RTL in Icarus
   * - flow_slack_slow
     - at least 0
     - 0.3305
     - 
     - 
     - ns
     - OpenROAD flow on the RTL
   * - flow_slack_fast
     - at least 0
     - 0.1079
     - 
     - 
     - ns
     - OpenROAD flow on the RTL
   * - flow_violations
     - at most 0
     - 0
     - 
     - 
     - 
     - OpenROAD flow on the RTL
   * - fundamental_rejection_stretch (stretch)
     - at least 20
     - 26.35
     - 27.76
     - 22.37
     - dB
     - extracted kostep_ring with schematic blocks
   * - swing_flatness (stretch)
     - at most 2
     - 5.555
     - 6.264
     - 2.71
     - dB
     - extracted kostep_ring with schematic blocks
   * - stage_gain_budget (stretch)
     - at least 4
     - 3.863
     - 5.182
     - 2.947
     - V/V
     - extracted kostep_ring with schematic blocks
   * - ring_swing_budget (stretch)
     - at least 200
     - 218.9
     - 241
     - 172.2
     - mV
     - extracted kostep_ring with schematic blocks
   * - swing_budget (stretch)
     - at least 200
     - 385.1
     - 457.8
     - 189.1
     - mV
     - extracted kostep_ring with schematic blocks
   * - summing_budget (stretch)
     - at least 20
     - 52.57
     - 58.13
     - 31.45
     - mV
     - extracted kostep_ring with schematic blocks
   * - supply_current_budget (stretch)
     - at most 13.5
     - 14.51
     - 
     - 
     - mA
     - extracted kostep_ring with schematic blocks
   * - trim_error_hot
     - at most 1
     - 0.196
     - 0.1676
     - 
     - %
     - extracted kostep_ring with schematic blocks
   * - trim_error_cold
     - at most 1
     - 
     - 
     - 0.3212
     - %
     - extracted kostep_ring with schematic blocks
   * - calibrated_error_hot
     - at most 1.5
     - 0.1976
     - 0.2555
     - 
     - %
     - model with the real FSM, parameters from the extracted kostep_ring with schematic blocks
   * - calibrated_error_cold
     - at most 1.5
     - 
     - 
     - 0.3047
     - %
     - model with the real FSM, parameters from the extracted kostep_ring with schematic blocks
   * - replica_drop
     - 360 to 440
     - 423.7
     - 411.7
     - 435.4
     - mV
     - extracted kostep_ring with schematic blocks
   * - replica_drop_hot
     - 360 to 440
     - 443.7
     - 451.5
     - 
     - mV
     - extracted kostep_ring with schematic blocks
   * - out_drift
     - at most 0.05
     - 0.01536
     - 0.02753
     - 0.0002069
     - %
     - extracted kostep_ring with schematic blocks
   * - trim_drift
     - at most 0.05
     - 0.01222
     - 0.02162
     - 0.005897
     - %
     - extracted kostep_ring with schematic blocks
   * - ripple_drift
     - at most 0.05
     - 0.01966
     - 0.03485
     - 0.01056
     - %
     - extracted kostep_ring with schematic blocks
   * - start_drift
     - at most 0.05
     - 0.004846
     - 0.02371
     - 0.0008519
     - %
     - extracted kostep_ring with schematic blocks
   * - model_drift
     - at most 0.05
     - 0.01222
     - 0.02162
     - 0.00549
     - %
     - extracted kostep_ring with schematic blocks
   * - ring_fundamental_rejection
     - at least 12
     - 48.91
     - 31.89
     - 50.46
     - dB
     - extracted ring

Every row is met at every corner except second_harmonic_rejection_mismatch and replica_drop_hot. Over 30 samples at
tt code 16 the fundamental is rejected by 12.9 to 32.0 dB and the second harmonic by 16.6 to 35.9 dB, with two
samples (3 and 13) under its limit. At 85 C with typical and slow transistors the replica's load drops 444 and 452
mV at code 31, over the 440 mV of its row, because the loads there would need vbp of about 0.06 V, below the 0.08 V
that the replica's OTA reaches. Both rows stand unmet in ``signoff/pending`` with their figures, and the design
notes give the attempts made and the causes.

Further figures of the same run: codes 0 and 31 give 4.63 and 6.63 GHz at tt, 4.54 and 6.60 at ss_cold and 4.79
and 6.71 at ff_hot (model bench), a range of 1.40 to 1.45 to 1, and at the other end of the temperature range 4.57
and 6.39 GHz at tt and 4.39 and 6.12 at ss_cold at 85 C and 4.89 and 7.05 at ff_hot at -20 C, 1.39 to 1.44 to 1.
The calibration (model with the real FSM) ends at codes 21, 21 and 19 at the three corners and at 24, 29 and 15 at
the other end of the temperature range. From enable, the output settles at 5.986 GHz at tt (code 20), the supply
current at tt code 31 is 14.5 mA, and the ring nodes swing at least 172 mVpp. The summing node carries 31 to 85
mVpp of 6 GHz over the corners and codes 0 and 31. At every crossing of 3.0 and 3.6 V with -20 and 85 C for tt, ss
and ff transistors, code 31 gives at least 6.11 GHz and code 0 at most 4.90 GHz (``make range`` at commit 30fbc19,
out bench on the extracted core with the other blocks as schematics).

Curves
------

The curves were drawn by ``make datasheet`` (``tools/datasheet_plots.py``) from the run folders of the same CI
run as the table above (commit 30fbc19).

.. figure:: datasheet_frequency.png

   Output frequency against code at the three corners with the fine current at mid-range: the model's equation
   with the parameters that the model bench measured at each corner (lines), and the transient runs of the whole
   circuit with the extracted core at codes 0, 16 and 31 (circles). Code 16 is not a fitting point.

.. figure:: datasheet_output.png

   The output at code 16, tt, over its last nanosecond, and the amplitude of each harmonic of the ring over the
   last 10 ns (model bench transient, extracted core). The third harmonic is the 6 GHz output.

.. figure:: datasheet_start.png

   Output frequency, taken from each ring period, against time from en rising at tt, at the code that the trim
   search keeps (start bench, extracted core). The dashed lines are 1% from the final frequency, the dotted line
   the start-up limit of 500 ns.

.. figure:: kostep_ring.png

   The drawn core ``kostep_ring``: the replica, three stages and a dummy stage in a row, and under each stage the
   combiner's pair slice.

Noise
-----

No noise figure is quoted. ngspice has no periodic noise analysis, and the output's phase noise has not been
estimated from ``.noise``.
