Design review findings
======================

The plan of KOSTEP was reviewed before any circuit was drawn. Each finding below is a failing case that was
worked through by hand against the plan, its severity, the change made to the design, and the run that covers
it. A run named as ``signoff sim signoff/kostep.toml BENCH`` is one bench of ``signoff run
signoff/kostep.toml``, which CI runs whole at the three corners. Findings 14 to 16 came from a second reading of
the plan, 17 to 21 from the review of the changed ring stage, 22 to 26 from the review of the tap pairs, and 27
from runs at the hot end of the temperature range. Parts named as not built yet stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Taps tied directly to the ring sit at its 1.0 V common mode and run class A, so they make almost no
       third harmonic. The output at ff_hot would be a few tens of millivolts, and the fundamental would cancel
       only with sub-degree phase matching.
     - swing and fundamental rejection fail
     - Each tap gate is coupled from its ring node by a cap_cmim and biased near threshold from a replica
       diode through rhigh. The dummies are identical.
     - out bench, rows swing and fundamental_rejection at codes 0 and 31, and the 30-sample row at code 16
   * - 2
     - A buffer tied directly to the summing node loads it with about 155 fF including Miller, a pole near
       3 GHz, and its bias follows the summing node into triode at ff_hot.
     - swing fails
     - The buffer gate is coupled by a cap_cmim and biased from its own mirror, keeping the summing-node pole
       above 10 GHz.
     - out bench, row swing at every corner
   * - 3
     - With the vbp capacitor to vss, a 5 mV step on vdd12 changes every load's source-gate voltage by 5 mV and
       moves the frequency by 1 to 5% until the replica loop reacts.
     - supply_ripple fails
     - The vbp capacitor returns to vdd12.
     - ripple bench at codes 0 and 31; rep_loop bench
   * - 4
     - The followers' gate-drain capacitance against a 3 pF gate capacitor couples 10% of a vdd33 edge onto the
       gate, about 9 mV on vdd12.
     - ripple budget exceeded
     - The gate capacitor is 10 pF to vss, so the coupling is 3.5%.
     - ripple bench, which also prints the vdd12 peak (vdd12_peak_mv)
   * - 5
     - A 40 uA OTA tail slews the gate to 2.6 V in over 200 ns at ss_cold, and start-up totals about 520 ns.
     - startup fails
     - The OTA tail is 200 uA with the 10 pF gate, about 140 ns, and the tail device keeps 50 mV above
       saturation at ss_cold.
     - start bench at every corner
   * - 6
     - vx is held to vdd12 by a capacitor, so the 1.2 V rise of vdd12 at enable kicks it. A divider time
       constant of 50 to 60 ns recovers too late, and one of 160 ns collapses the swing for over 1 us. Too short
       a time constant passes ripple.
     - startup or supply_ripple fails
     - The vx divider time constant is 30 to 40 ns at typical.
     - start and ripple benches at every corner
   * - 7
     - The calibration opened its first window at start. With start and en together, clk_div is missing for
       about 170 ns at ff_hot and the search ends 4% high. With no clk_div at all it waits forever.
     - calibrated error fails in use
     - Wait 64 reference cycles after start and 16 after each code change, and time out on the close
       handshake with error high.
     - logic bench (``make logic``): cases no_clock, clock_too_late and clock_stops end in error with code 16,
       and each case checks the 64- and 16-cycle waits inside the FSM
   * - 8
     - An rhigh pull-up of the enable shifter to vdd33 puts up to 3.65 V on hv switch gates.
     - oxide reliability
     - The pull-up is a divider to about 0.6 of vdd33, and the hv switches have L of 0.6 um or more.
     - start bench prints the largest hv gate voltage with en low and high
   * - 9
     - The first plan's runs summed to about 257 CPU minutes, over the CI time.
     - CI limit exceeded
     - Start runs 550 ns and ripple one ripple period at 2 ps, out runs 25 ns, and the DAC base is one device.
     - CI's own time, recorded for each bench in the README
   * - 10
     - The replica OTA's NMOS pair at 0.8 V leaves its tail near 0.12 V at ss_cold, and a minimum-length load at
       code 31 needs vbp near 0.15 V, where the pair leaves saturation.
     - risk to swing and rep_loop
     - Load size chosen so that vbp stays at 0.3 V or more at ss_cold and code 31.
     - rep_loop bench prints vbp and the OTA's saturation margins at codes 0 and 31
   * - 11
     - Stage gain falls with temperature, and at 2.2 the pair never steers fully, so the ring swing is well
       under the replica's 400 mV.
     - risk to swing and rejection
     - Stage gain of 2.5 or more is a budget at every corner; the row holds it at ss_cold.
     - stage bench at ss_cold (row stage_gain) and at every corner (own stretch row stage_gain_budget)
   * - 12
     - With frequency going as current to the power 0.73, a 64-unit base gives only +13% and -15% around mid
       code against a 12% corner spread.
     - risk to trim_error
     - The base current N is chosen from the measured alpha for a 1.45 to 1 range.
     - trim bench at every corner, which prints the frequency at codes 0 and 31
   * - 13
     - A tap below threshold turns threshold mismatch into current mismatch exponentially, and the worst of 30
       samples would leave a few dB of fundamental rejection.
     - risk to fundamental_rejection_mismatch
     - Taps driven as hard as the ring allows, biased near threshold, and sized for a threshold sigma of 3 mV
       or less.
     - out bench, 30-sample rows at code 16
   * - 14
     - Only a configuration of kind models exists, so a layout that slows the ring by 10% could leave the
       extracted output near 5.5 GHz at ss_cold while every schematic row passes.
     - trim and rejection rows unguarded after layout
     - The core cell kostep_ring has a configuration of kind analog with DRC, LVS and its own ring bench on the
       extracted cell, and the whole circuit's configuration lists it with its layout, so every transistor row of
       kostep, the 30-sample rows included, runs on the extracted core (its parallel fingers merged). The ring was
       sized again against the extracted load. The model's agreement is still to come with the model.
     - ``signoff run signoff/kostep_ring.toml`` (DRC, LVS, row ring_fundamental_rejection) and ``signoff run
       signoff/kostep.toml`` (every row on the extracted core)
   * - 15
     - The model uses N + code, so a DAC bit built with the wrong weight leaves a 3.9% step that code_step and
       the calibrated error never see.
     - code_step and calibrated error unguarded
     - The model bench will run kostep_dac at DC for all 32 codes at each corner and use that current table
       for step_pct and cal_err_pct.
     - model, not built yet (pending)
   * - 16
     - With start raised before en, the first window sees clk_div for only part of its time, keeps bit 4 on a
       fast die and ends about 15% high with done set and error low.
     - calibrated error fails in use
     - The start-up wait will begin only after clk_div edges are seen, with a time-out to error, and the logic
       bench will start the clock before, during and after the first window.
     - logic bench (``make logic``): cases en_with_start, clock_in_first_window, clock_after_first_window and
       clock_just_in_time start clk_div with start, during and after the first window and must reach the
       expected code
   * - 17
     - With the taps, coupling capacitors and bottom plates taken as two thirds of each ring node's
       capacitance, a cross ratio of 0.43 to 0.5 would run the ring at 1.0 to 1.1 GHz at code 16, and 2 GHz
       would need 6 to 8 mA in the ring and 13 to 15 mA in all.
     - risk to supply_current and trim_error
     - The premise did not hold: the next stage's input pair and the cross pair hold most of each node's
       capacitance, and the taps hang behind source followers. The input pair runs at a higher current density
       and the cross pair makes up the gain, so the ring makes 2 GHz within its current budget.
     - trim bench (codes 0 and 31 printed) and supply_current at tt code 31 with its own budget row
       supply_current_budget
   * - 18
     - gm/Id moves with code as well as corner, so no fixed ratio of cross tail to input tail gives a stage gain
       of 4 at ff_hot and code 31 and keeps gm_x R under 1 at ss_cold and code 0.
     - risk to swing and rejection at ff_hot, or a latched stage at ss_cold
     - The input tail is larger than the cross tail at every code (30 fingers of the unit device against 29),
       so the ring cannot hold a DC state. Hysteresis at ss_cold low codes is accepted where the ring swing
       holds, the ring starts from enable and the frequency rises with every code. With 27 cross fingers the
       stage gained 2.7 at ff_hot and the output swing held there by about 2 mV; 29 raised it by more than
       half (design notes, Ring swing at ff_hot from the cross pair).
     - out bench (own row ring_swing_budget at codes 0 and 31), start bench at every corner, trim bench (codes 0
       and 31), stage bench at every corner (own row stage_gain_budget)
   * - 19
     - A tap's threshold error scales its whole current, and its second harmonic is about twice its third. With
       a threshold sigma of 3 mV the worst of 30 samples leaves 17 to 19 dB of second-harmonic rejection.
     - second_harmonic_rejection_mismatch fails
     - Taps sized for a threshold sigma of 1.8 mV or less, behind six matched source followers, with the
       combiner and buffer making up the followers' loss. Superseded by the tap pairs behind pre-amplifiers
       (finding 23), whose fully switched pairs make no second harmonic of their own from a balanced drive.
     - out bench, 30-sample rows at code 16
   * - 20
     - With the cross pair the load drop also sets gm_x R, so the frequency moves about twice as much for an
       error in the drop, and vx must settle to about 2 mV at enable and pass less of the vdd12 ripple.
     - risk to startup and supply_ripple
     - The first circuit's margins cover it. Should either row lose half its margin, the drop is made from a
       current through an rppd hung from vdd12 with no vx capacitor.
     - start bench (vx settle time printed) and ripple bench at every corner
   * - 21
     - The short benches start from the balanced operating point, and once the ring swings the taps' current
       steps up, vdd12 dips and vx holds part of the dip for tens of nanoseconds. The trim runs, the ripple
       reference and the start bench's short reference carry part of that transient.
     - risk to main_typical, supply_ripple and startup
     - Each short bench prints the drift of the per-period frequency across its window and settles for as long
       as keeps it under 0.05%. The start bench takes its reference from the end of its own run.
     - own rows out_drift, trim_drift, ripple_drift and start_drift at every corner
   * - 22
     - The plan's own trial gave a buffer gain of about 6 at 6 GHz at ff_hot code 31, where 150 mVpp from the
       summing node's 20 mVpp needs 7.5 and the 200 mVpp margin 10, and shaping by lossy couplings keeps only
       about half of the 6 GHz gain at ff_hot.
     - swing fails at ff_hot
     - The buffer has a differential first stage on the summing and dummy nodes with a degeneration resistor
       and capacitor, and every stage is biased from a constant-gm reference on rppd. It gains 6.6 to 9.8 at 6
       GHz over the corners in its own bench, with the gain at 6 GHz only 0.35 to 0.45 of that at 2 GHz, so the
       plan's shaping and its gain of 10 at ff_hot are not met (design notes, Buffer gain at 6 GHz). The ring's
       swing at ff_hot was raised instead by the cross pair's tail (finding 18), and the swing at ff_hot is now
       about twice its limit with the pairs at 540 uA (design notes, Ring swing at ff_hot from the cross pair).
     - out bench, row swing at codes 0 and 31 at every corner, own rows swing_budget and summing_budget, and
       the buffer_gain_h1 to h3 figures
   * - 23
     - A limiting pre-amplifier DC-coupled to the ring switches at the ring's own crossings, whose duty ran
       46.4 to 53.3% over 12 samples, and a coupling after it removes only about a quarter of that error.
     - second_harmonic_rejection_mismatch fails
     - The couplings sit at each pre-amplifier's inputs, and the pre-amplifier is DC-coupled to its pair. Its
       input pair of 2.4 um2 gives an estimated offset sigma of 3.8 mV, which alone spread the gate duty over
       48.1 to 52.9% in 30 samples, so each input is biased from the opposite output through 60 kohm, which
       nulls the offset at DC: the gate duty then stays within 49.4 to 50.5% (design notes, Pre-amplifier
       offset loop).
     - out bench, 30-sample row second_harmonic_rejection_mismatch at tt code 16, with gate_duty_min_pct and
       gate_duty_max_pct printed for every run
   * - 24
     - A tap drawn at half width in a fully switched pair moves its duty by about 1.8% and no row, so the
       planted tap-width fault would pass.
     - the fault check fails
     - The planted combiner fault is the second slice's two drive wires crossed, in the schematic and the layout
       alike; the tap-width patch was removed.
     - fault tests/faults/combiner_crossed_drive.patch, failing fundamental_rejection
   * - 25
     - The start runs and the other rows need at least 24 minutes on eight cores, and with the build and the
       faults the run passes 30 minutes.
     - CI over 30 minutes
     - The start-up rows come first in the locked limits, the start bench's search runs 12 ns from the kick and
       measures from 4 ns, and the out bench steps at 4 ps (within 0.6% of the 2 ps figures). The out bench
       keeps 25 ns of settling for the pre-amplifiers' couplings, and the trim and model transients grew to 36
       ns for their drift at ss_cold with the pre-amplifiers' offset loop.
     - the clean-clone run of ``.ci/run``, with its time and each bench's time in the README
   * - 26
     - With the larger buffer and the divider, vdd12d carries about 5.9 mA from a follower sized for 4.5 mA at
       another length, so the two followers run at different densities and vdd12d can leave the 40 mV budget.
     - vdd12d budget fails, buffer headroom at ss_cold
     - The vdd12d follower has the in-loop follower's length (0.8 um) and its current density at mid code (645
       um for the buffer's 3.6 mA and the divider's 1.0 mA). Before the change vdd12d sat 44 to 49 mV above
       vdd12 at code 31.
     - out bench, vdd12d_offset_mv at codes 0 and 31 at every corner
   * - 27
     - No corner has typical or slow transistors at 85 C, where code 31 gave 5.68 GHz (510 mV replica drop).
     - trim_error fails
     - sg13_hv replica OTA pair, replacing finding 10's fix; DAC base 42 units.
     - rows trim_error_hot, calibrated_error_hot, replica_drop; ``make range``
