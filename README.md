# KOSTEP

KOSTEP is a self-calibrating triple-push ring VCO that gives 6.0 GHz for the serial readout lane of a CMOS image
sensor, in IHP SG13G2. A three-stage differential ring runs at 2.0 GHz. Each stage has an NMOS input pair and,
beside it, a cross-coupled NMOS pair on a tail of its own, under PMOS triode loads. Each stage drives, through two
cap_cmim couplings, a limiting pre-amplifier whose inputs are biased from its opposite outputs, so that its offset
is nulled at DC, and which switches a differential tap pair on a tail of its own. The tap halves of the three
pairs, 120 degrees apart, share one rppd summing load and the dummy halves a matched load, so each phase puts a
nearly square current into the summing node, the fundamental and second harmonic cancel there and the third
harmonic adds. A buffer with a differential first stage on the summing and dummy nodes drives the 30 fF next stage.
A replica half-stage, whose OTA has a thick-oxide input pair, holds the load drop near 400 mV while a 5-bit DAC
moves the tail current. Everything on the 1.2 V side runs from an on-chip source-follower regulator, because the
3.0 to 3.6 V rail is shared with readout logic.
At power-up the calibration logic `kostep_cal` sets the code by counting the ring divided by 24 against a 100 MHz
reference, and a real-number model, `kostep_model`, gives the frequency against code, fine current and supply.

```
  vref ---> [ldo] --- vdd12 (ring side) -----------+   vdd12d (buffer, divider)
  en -----> [ldo]        |                         |
  vdd33 --> [ldo]        |                         |
  iref ---> [bias] --> [dac] --> vtail --> [stage] x3 --> [combiner] --> [buffer] --> out (30 fF)
  ifine --> [bias]        ^                  ^   |   phases p1 p2 p3
  code[4:0] --------------+      [replica] --+   |
                                  vbp            +--> [div8] --> clk_div
```

## Results

The table was printed by `python3 tools/results_table.py signoff/kostep.toml VALUES signoff/kostep_ring.toml
VALUES` from the values of `bash .ci/run` on a clean clone at commit 30fbc19 (empty HOME, exit 0, 38.1 minutes on
eight cores), which runs `signoff run` on both configurations: `kostep` ends in SIGNOFF OPEN and `kostep_ring` in
SIGNOFF PASS. Each figure is the worst over the codes that the row names at that corner (for a row with two limits,
the figure nearest either), and the mismatch rows are the worst of 30 samples at tt. The rows ending in _hot run at
85 C and those ending in _cold at -20 C, each at its corner's supply and passives. Every transistor row of the
whole circuit ran on the extracted `kostep_ring` (its parallel fingers merged) with the regulator, bias, DAC,
buffer and divider as schematics, and the drawn core's own row on the extracted cell alone. The model rows come
from the model with parameters that its bench measured on the same circuit at that corner, the logic rows from
Icarus and the flow rows from the OpenROAD flow. Corners: tt at 3.3 V and 27 C; ss_cold at 3.0 V, -20 C, slow MOS,
worst-case resistors and capacitors; ff_hot at 3.6 V, 85 C, fast MOS, best-case passives.

| Row | Limit | tt | ss_cold | ff_hot | Unit | Netlist |
|---|---|---|---|---|---|---|
| startup | at most 500 | 265.7 | 328.7 | 233.6 | ns | extracted kostep_ring with schematic blocks |
| main_typical | 5.94 to 6.06 | 5.986 |  |  | GHz | extracted kostep_ring with schematic blocks |
| main_corners | 23.9 to 24.1 | 24 | 24 | 24 | x | extracted kostep_ring with schematic blocks |
| trim_error | at most 1 | 0.1884 | 0.3715 | 0.09954 | % | extracted kostep_ring with schematic blocks |
| fundamental_rejection | at least 12 | 26.35 | 27.76 | 22.37 | dB | extracted kostep_ring with schematic blocks |
| fundamental_rejection_mismatch | at least 12 | 12.9 |  |  | dB | extracted kostep_ring with schematic blocks |
| second_harmonic_rejection | at least 20 | 38.03 | 30.87 | 32.86 | dB | extracted kostep_ring with schematic blocks |
| second_harmonic_rejection_mismatch | at least 20 | 16.55 |  |  | dB | extracted kostep_ring with schematic blocks |
| swing | at least 150 | 385.1 | 457.8 | 189.1 | mV | extracted kostep_ring with schematic blocks |
| supply_ripple | at most 0.5 | 0.1659 | 0.1999 | 0.1367 | % | extracted kostep_ring with schematic blocks |
| calibrated_error | at most 1.5 | 0.4391 | 0.4178 | 0.2374 | % | model with the real FSM, parameters from the extracted kostep_ring with schematic blocks |
| supply_current | at most 15 | 14.51 |  |  | mA | extracted kostep_ring with schematic blocks |
| regulator_phase_margin | at least 45 | 78.03 | 78.5 | 77.59 | deg | extracted kostep_ring with schematic blocks |
| model_agreement | at most 2 | 0.367 | 0.01096 | 0.6444 | % | model against the extracted kostep_ring with schematic blocks |
| code_step | at most 2 | 1.533 | 1.595 | 1.437 | % | model, with the DAC's simulated tail currents |
| stage_gain | at least 2.5 |  | 5.182 |  | V/V | extracted kostep_ring with schematic blocks |
| replica_phase_margin | at least 45 | 70.51 | 68.26 | 71.64 | deg | extracted kostep_ring with schematic blocks |
| logic_bench | at most 0 | 0 |  |  |  | model and RTL in Icarus |
| logic_reset | at most 0 | 0 |  |  |  | RTL in Icarus |
| flow_slack_slow | at least 0 | 0.3305 |  |  | ns | OpenROAD flow on the RTL |
| flow_slack_fast | at least 0 | 0.1079 |  |  | ns | OpenROAD flow on the RTL |
| flow_violations | at most 0 | 0 |  |  |  | OpenROAD flow on the RTL |
| fundamental_rejection_stretch (stretch) | at least 20 | 26.35 | 27.76 | 22.37 | dB | extracted kostep_ring with schematic blocks |
| swing_flatness (stretch) | at most 2 | 5.555 | 6.264 | 2.71 | dB | extracted kostep_ring with schematic blocks |
| stage_gain_budget (stretch) | at least 4 | 3.863 | 5.182 | 2.947 | V/V | extracted kostep_ring with schematic blocks |
| ring_swing_budget (stretch) | at least 200 | 218.9 | 241 | 172.2 | mV | extracted kostep_ring with schematic blocks |
| swing_budget (stretch) | at least 200 | 385.1 | 457.8 | 189.1 | mV | extracted kostep_ring with schematic blocks |
| summing_budget (stretch) | at least 20 | 52.57 | 58.13 | 31.45 | mV | extracted kostep_ring with schematic blocks |
| supply_current_budget (stretch) | at most 13.5 | 14.51 |  |  | mA | extracted kostep_ring with schematic blocks |
| trim_error_hot | at most 1 | 0.196 | 0.1676 |  | % | extracted kostep_ring with schematic blocks |
| trim_error_cold | at most 1 |  |  | 0.3212 | % | extracted kostep_ring with schematic blocks |
| calibrated_error_hot | at most 1.5 | 0.1976 | 0.2555 |  | % | model with the real FSM, parameters from the extracted kostep_ring with schematic blocks |
| calibrated_error_cold | at most 1.5 |  |  | 0.3047 | % | model with the real FSM, parameters from the extracted kostep_ring with schematic blocks |
| replica_drop | 360 to 440 | 423.7 | 411.7 | 435.4 | mV | extracted kostep_ring with schematic blocks |
| replica_drop_hot | 360 to 440 | 443.7 | 451.5 |  | mV | extracted kostep_ring with schematic blocks |
| out_drift | at most 0.05 | 0.01536 | 0.02753 | 0.0002069 | % | extracted kostep_ring with schematic blocks |
| trim_drift | at most 0.05 | 0.01222 | 0.02162 | 0.005897 | % | extracted kostep_ring with schematic blocks |
| ripple_drift | at most 0.05 | 0.01966 | 0.03485 | 0.01056 | % | extracted kostep_ring with schematic blocks |
| start_drift | at most 0.05 | 0.004846 | 0.02371 | 0.0008519 | % | extracted kostep_ring with schematic blocks |
| model_drift | at most 0.05 | 0.01222 | 0.02162 | 0.00549 | % | extracted kostep_ring with schematic blocks |
| ring_fundamental_rejection | at least 12 | 48.91 | 31.89 | 50.46 | dB | extracted ring |

Every row is run and gives a value, the 30 mismatch samples included. Every row is met at every corner except
second_harmonic_rejection_mismatch and replica_drop_hot, and all four planted faults are caught (the crossed drive
wires of one slice, the layout, the DAC bit and the logic slip). The output swing is 189 to 952 mVpp over the
corners and codes 0 and 31, the fundamental is rejected by 22.4 to 36.5 dB and the second harmonic by 30.9 to 45.0
dB. Over the 30 samples the fundamental is rejected by 12.9 to 32.0 dB, and the second harmonic by 16.6 to 35.9 dB
with two samples under its limit. The calibration (model with the real FSM) lands within 0.44% of 6.0 GHz at every
corner and within 0.31% at the other end of the temperature range, the model agrees with the extracted core within
0.64% at code 16, the largest code step is 1.60%, and the supply current at tt code 31 is 14.5 mA. The code range
is 1.40 to 1.45 to 1 at the three corners and 1.39 to 1.44 to 1 at the other end of the temperature range (model
bench), and 6.0 GHz lies inside it at every crossing of 3.0 and 3.6 V with -20 and 85 C for tt, ss and ff
transistors: code 31 gives at least 6.11 GHz and code 0 at most 4.90 GHz (Crossings, below).

The replica holds the load drop at 402 to 435 mV over codes 0 and 31 at the three corners, and at 404 to 452 mV at
85 C with typical and slow transistors. Its OTA's input pair is an sg13_hv_nmos, whose higher threshold lets it
pull vbp down to about 0.08 V, but at 85 C with slow loads code 31 would need about 0.06 V, so the drop there rises
to 444 mV at tt and 452 mV at ss_cold against the row's 440 mV. The drop above 400 mV at code 31 is also what keeps
the stage's gain at ff_hot: with a loop holding exactly 400 mV the swing there fell to 95 mVpp in scratch runs.
Both are in the design notes (6.0 GHz out of the code range when hot), and replica_drop_hot stands with its figures
in `signoff/pending`.

The tap pairs make the triple push work: at every corner the summing node carries 31 to 85 mVpp of 6 GHz. The
mismatch rows were held back by the ring and the pre-amplifiers. The kit draws a length error of 2 nm sigma for
each device, and in the ring's triode loads at 0.13 um it set the spacing of the three phases; the loads are now
0.2 um long. The pre-amplifiers' offsets moved the pairs' gate duty by up to 2.9% (CI at commit 3736ab6); each
pre-amplifier's inputs are now biased from its opposite outputs, which holds the gate duty within 49.4 to 50.5% in
this run. Both cost swing at ff_hot, which two more fingers on each cross tail win back (design notes, Length
mismatch of the ring loads, Pre-amplifier offset loop, Ring swing at ff_hot from the cross pair). What is left open
is the second harmonic of samples 3 and 13 (16.6 and 18.3 dB). The replica's new devices changed the order of the
mismatch draws, so these are other samples than in earlier runs and they have not been analysed; the one miss of
the earlier draw came from one tap pair's mismatch, with the buffer gaining 1.7 times more at 4 GHz than at 6 GHz
(design notes, Second harmonic of one sample). The row stands with its figures in `signoff/pending`. The
replica-loop bench at tt code 31 and the stage bench at ff_hot report that an operating point converged only
through ngspice's transient fallback; their rows are met.

## Blocks

| Cell | Source | Function |
|---|---|---|
| `kostep_ldo` | xschem/kostep_ldo.sch | sg13_hv OTA and source followers for vdd12 and vdd12d, enable shifter |
| `kostep_bias` | xschem/kostep_bias.sch | iref and ifine mirrors for the OTA tails, the DAC, the taps and the buffer |
| `kostep_dac` | xschem/kostep_dac.sch | base current, five binary-weighted bits and the fine current into the tail-bias diode |
| `kostep_stage` | xschem/kostep_stage.sch | NMOS input pair and cross-coupled pair, each on its own tail of unit devices on vtail (30 and 29 fingers), PMOS triode loads of 0.2 um length on vbp |
| `kostep_replica` | xschem/kostep_replica.sch | half stage with an input and a cross device, each on its own tail unit, and the OTA with an sg13_hv input pair that sets vbp for a 400 mV load drop |
| `kostep_combiner` | xschem/kostep_combiner.sch | for each stage a pre-amplifier with cap_cmim couplings at its inputs, each input biased from the opposite output so that its offset is nulled at DC, DC-coupled to a differential tap pair; tails of unit devices from one mirror; rppd summing and dummy loads |
| `kostep_buffer` | xschem/kostep_buffer.sch | neutralised differential first stage on the summing and dummy nodes with a degeneration resistor and capacitor, three common-source stages, all biased from a constant-gm reference on rppd, into the 30 fF next stage |
| `kostep_div8` | xschem/kostep_div8.sch | differential-to-CMOS converter and three static master-slave divide-by-2 stages |
| `kostep_ring` | spice/kostep_ring.spice, layout/kostep_ring.tcl | the drawn core: three stages, replica and combiner with both loops closed |
| `kostep_core` | spice/kostep_core.spice | everything on vdd12 and vdd12d |
| `kostep` | spice/kostep.spice | analog top: regulator and core |
| `kostep_cal` | rtl/kostep_cal.sv | calibration logic: binary search of the code against clk_ref, in synthesisable SystemVerilog |
| `kostep_model` | model/kostep_model.sv | real-number SystemVerilog model of `kostep`, with parameter files for each corner in model/params |

The leaf cells are xschem schematics, netlisted to `build/netlist/` by `make netlist`. They are typed out by the
scripts in `xschem/gen/` (`ldo.py`, `div8.py`, `core.py` for the bias, DAC, stage and replica, `combiner.py` and
`buffer.py`), and a test checks that the committed schematics equal their output, so a change goes into
the script. The levels above are hand-written SPICE. The regulator's feedback input and the replica's load gate
are ports of their cells and are tied one level up, so that the loop benches can open them without a change to the
product netlist. vbp, vx and the six gates of the tap pairs are ports of `kostep_ring` only so that the benches can probe
them on the drawn cell. `make trial` writes `build/trial.toml`, the configuration with the leaf schematics and
their estimated wire loads in place of the drawn core, for trials before a change is drawn.

`kostep_cal` waits for the divided clock, searches the code from its MSB with windows of 160 reference cycles
and keeps the nearer of the found and the next code; the datasheet (`doc/datasheet.rst`) gives its sequence and
timing. `kostep_model` gives the output frequency from the measured tail current of the code, the fine current
and vdd33, with one parameter file for each corner. The files in model/params are generated by `make
model-params` from the model bench, and say at which commit; the logic bench reads them, and the model bench in CI
measures its own at every corner.

`kostep_ring` is drawn by `layout/kostep_ring.tcl`, one Magic script built from a table of devices at its top:
the replica, three identical stages and a dummy stage in a row, six ring wires of equal length and layer (the
closing wire included), and under each stage one identical pair slice (couplings, bias resistors, pre-amplifier,
tap pair and their tails), placed where its two drive wires from the stage are of one length (99 um each). Only
the tap and dummy drains leave the slices, in six wires of one length and layer (106 um each) to the summing and
dummy loads under the middle slice. The cell spans 356 by 248 um (0.088 mm2). `make layout` writes `build/layout/kostep_ring.gds`, and the LVS netlist is the
same schematics without their estimated wire loads. `make merged` extracts it with `signoff extract` and merges
the parallel fingers of each transistor into one kit device (`tools/merge_fingers.py`), which both configurations
simulate, about six times faster than Magic's netlist of single fingers. `make kit-rules` runs the project's own
measurement of two kit rules on it (`tools/kit_rules.py`): every part of an N+ area outside a well within 20 um
of a substrate tie (LU.b), and the spacing beside wide lines on Metal1 to Metal5 and TopMetal2. The layout is in
`doc/kostep_ring.png`.

## Ports of `kostep`

| Port | Direction | Level | Description |
|---|---|---|---|
| vdd33 | supply | 3.0 to 3.6 V | shared rail |
| vss | ground | 0 V | |
| en | input | 1.2 V CMOS | starts the regulator and the core |
| vref | input | 1.2 V | bench reference for the regulator and for the replica's vx |
| iref | input | 20 uA into the pin | bench current for every mirror |
| ifine | input | 0 to 20 uA into the pin, 10 uA at mid-range | fine tuning current |
| code0 to code4 | input | 1.2 V CMOS | coarse tail-current code |
| out | output | 6 GHz | into the 30 fF next stage |
| clk_div | output | 1.2 V CMOS | ring phase 1 divided by 8 |

## Running it

The project needs the machine's `ngspice` and `xschem`, the IHP SG13G2 kit under `$PDK_ROOT`, and the sign-off
command `signoff`, which is the project's sign-off: only a last line of SIGNOFF PASS is signed off. On a fresh
machine of this kind, two commands do the work:

    bash .ci/run    # installs the Python packages, then runs make test
    make main       # the whole circuit from enable at typical, then its spectrum at mid code

`make test` netlists the schematics, draws the ring core, runs the project's own kit-rule measurement on it and
the pytest tests, then runs `signoff run signoff/kostep.toml` (the whole circuit) and `signoff run
signoff/kostep_ring.toml` (the drawn core: DRC, LVS, extraction and its ring bench) whole, side by side; each
prints its own last line. `make main` prints the start-up bench's figures (settle time, output frequency, divide
ratio) and the output bench's rejection, swing and frequency at code 16. While designing, one bench at one corner
is run with `signoff sim signoff/kostep.toml BENCH --corner tt`. What is not met yet, and every part not built
yet, is listed with its reason in `signoff/pending`, which the run prints. `make crossings` runs each block's
shortest bench once at the crossings of the ranges (below), outside CI, and `make range` runs codes 0 and 31 and
the replica bench at every crossing of the supply and temperature ranges. `make logic` runs the calibration logic's
bench and reset test in Icarus, `make flow` the OpenROAD flow on it, `make model-params` writes the model's
parameter files from the model bench, `make buffer-ac` prints the buffer's small-signal gain from the summing node
at typical, and `make datasheet` draws the datasheet's curves from the folders of the
last `signoff run signoff/kostep.toml`.

The calibration logic and the model need Icarus Verilog 13 (`iverilog`, `vvp`); the machine's own build is on the
PATH, and Debian's older iverilog cannot compile them. The flow needs Yosys, OpenROAD and the OpenROAD flow scripts
under `$FLOW_HOME` (`/opt/orfs/flow` here). `.ci/run` stops with a message when one of them is missing.

## Benches

Every transistor bench is a plain ngspice deck under `benches/`, except the model bench, which is a command. Each
instantiates `kostep` (or, for the loops, its blocks with one loop opened) with real source impedances and edges,
a 30 fF next stage on out and 10 fF on clk_div. Frequency, rejection, swing and per-period frequency come from one
numpy measurement, `kostep/measure.py`, run after the deck. The out, trim, ripple and model benches start from the
operating point with the ring kicked 20 mV off balance.

| Bench | Source | What it runs | Figures judged | Design figures printed | Wall time a run |
|---|---|---|---|---|---|
| start | benches/start.sp | the trim search (12 ns runs, each code measured over ten periods from 4 ns), then 515 ns from en rising at 5 ns at the code it keeps, 2 ps; the final frequency is taken over the run's last 40 ns | settle_ns, fout_ghz, div_ratio, drift_pct of the last 40 ns (own row) | start_code, vdd12, vx, vbp and vtail settle times, largest hv gate voltage with en low and high | 22.6 to 23.3 min |
| out | benches/out.sp | `kostep` at codes 0 and 31 (and 30 mismatch samples at code 16, tt), 40 ns at 4 ps, measured over the last 15 ns | frej_db, h2rej_db, swing_mvpp, idd_ma, drift_pct, ring_swing_mvpp, sum_h3_mvpp (own rows) | fout_ghz, div_ratio, the summing node's three harmonics, the buffer's gain at each, the duty and phase spacing at the pairs' gates, vdd12d minus vdd12 | 39 to 118 s |
| trim | benches/trim.sp | binary search over code (36 ns runs at 2 ps, each code measured over ten periods from 10 ns, the found and next codes judged from the search's own runs), then codes 0 and 31 in 36 ns runs, each measured over its last 10 ns; at the three corners, and at 85 C for tt and ss_cold and -20 C for ff_hot | err_pct, swing_flat_db, drift_pct (own row) | trim_code, fout_code0_ghz, fout_code31_ghz | 11.2 to 11.8 min |
| ripple | benches/ripple.sp | `kostep` at codes 0 and 31, 30 ns at the corner's rail, then a 100 mV, 10 MHz square with 1 ns edges to 140 ns, 2 ps | dev_pct, drift_pct of the reference window (own row) | vdd12_peak_mv | 5.2 to 9.4 min |
| reg_loop | benches/reg_loop.sp | regulator loop opened at the OTA's feedback input, AC | pm_deg | unity_hz, vdd12_v, vdd12d_v | 3 to 8 s |
| rep_loop | benches/rep_loop.sp | replica loop opened between the OTA output and the replica load, operating point and AC; at the three corners, and at 85 C for tt and ss_cold | pm_deg, drop_mv (own rows) | vbp_v, OTA pair, diode and tail margins (vds less vdsat) | 3 to 28 s |
| stage | benches/stage.sp | stage 1 at code 31, ring closed at DC and opened for AC | gain | gain_2ghz, ring_cm_v | 4 to 13 s |
| model | kostep/model_bench.py with benches/model_dac.sp, model_tran.sp and model_cal_tb.sv | DC runs of the DAC with its bias for the tail current of all 32 codes and the fine current's weight, four 36 ns transients of `kostep` at 2 ps side by side (codes 0 and 31, code 16 at the corner's rail and 0.3 V towards 3.3 V), then `kostep_model` with `kostep_cal` in Icarus; at the three corners, and at 85 C for tt and ss_cold and -20 C for ff_hot | cal_err_pct, step_pct, agree_pct, drift_pct (own row) | fmin_ghz, fmax_ghz, range_ratio, cal_code, alpha, g_fine, k_supply_per_v | 169 to 204 s a run |
| logic | benches/logic.sh with logic_bench.sv, logic_case.sv and logic_reset.sv | 21 self-checking cases of `kostep_cal` around `kostep_model` in Icarus, and the reset test | failures, unknown_outputs | cases, samples | 8 s |
| flow | flow/run.py with flow/config.mk and flow/kostep_cal.sdc | the OpenROAD flow scripts on `kostep_cal`, timed at the slow and fast corners with a 5% derate | slack_slow_ns, slack_fast_ns, violations | drc_errors, antenna_nets, flow_wall_s | 261 s |
| ring | benches/ring.sp (signoff/kostep_ring.toml) | the extracted `kostep_ring` (fingers merged) from a 1.2 V rail with the bias, DAC and buffer schematics and the 30 fF load, codes 0 and 31, 25 ns at 1 ps, measured at the summing node over the last 15 ns | frej_db | fout_ghz, drift_pct, dac_code | 136 to 148 s |

Wall times are of single runs in the clean-clone run of `bash .ci/run` at commit 30fbc19, with up to eight runs at
once (the model bench runs four ngspice of its own). That run took 38.1 minutes on eight cores (256 CPU minutes),
over the 30 minutes that CI aims at: the rows at the other end of the temperature range add three trim runs of
about 11 minutes and three model runs, and the rows' part of the run took 34.2 minutes. The start-up rows come
first in the locked limits, so the three start runs (about 23 minutes each) begin at once; the out bench steps at 4
ps, which halves its runs against 2 ps (design notes, Out bench at 4 ps). A second clean-clone run at commit
6d02bf1, beside the locked limits (`signoff lock` passed in it), gave the same values in 36.4 minutes, and a third
at commit 2f38286, which changed the datasheet only, printed the same results table in 36.5 minutes.

## Crossings

Each block's shortest bench was run once at the crossings of the specification's ranges with `make crossings` at
commit 30fbc19 (the extracted `kostep_ring` with the other blocks as schematics, codes 0 and 31 where the bench
takes a code, no mismatch). Figures are the worse of the two codes unless both are given.

| Crossing | MOS, rail, temperature, passives | reg_loop pm_deg | rep_loop pm_deg | stage gain | out frej_db (0 / 31) | out swing_mvpp (0 / 31) | out h2rej_db | supply current at code 31, mA |
|---|---|---|---|---|---|---|---|---|
| ss_cold_high | ss, 3.6 V, -20 C, wcs | 78.4 | 67.5 | 5.32 | 36.8 / 27.8 | 965 / 469 | 31.1 | 13.5 |
| ff_hot_low | ff, 3.0 V, 85 C, bcs | 77.7 | 72.4 | 2.92 | 22.2 / 22.5 | 239 / 181 | 32.3 | 15.6 |
| ss_bcs | ss, 3.0 V, -20 C, bcs | 77.6 | 65.7 | 5.18 | 32.2 / 25.9 | 775 / 398 | 40.2 | 14.4 |
| ff_wcs | ff, 3.6 V, 85 C, wcs | 78.5 | 73.6 | 2.95 | 27.0 / 24.4 | 460 / 270 | 32.5 | 14.7 |

The regulator and replica loops hold their margins at every crossing, the divider divides by 24.00 in every out
run, and every row of the specification is met there. Every operating point converges without ngspice's transient
fallback. The supply current is judged at tt only; at ff_hot_low code 31 it is 15.6 mA.

`make range` runs codes 0 and 31 of the out bench and the replica bench at every crossing of 3.0 and 3.6 V with -20
and 85 C, for each corner's transistors and passives, on the extracted `kostep_ring` with the other blocks as
schematics. At commit 30fbc19 it gave these output frequencies and replica drops (fine current at mid-range).

| Transistors, passives | Rail, V | Temperature, C | Code 0, GHz | Code 31, GHz | Drop at code 31, mV |
|---|---|---|---|---|---|
| tt, typical | 3.0 | -20 | 4.700 | 6.795 | 411.8 |
| tt, typical | 3.6 | -20 | 4.685 | 6.774 | 416.0 |
| tt, typical | 3.0 | 85 | 4.581 | 6.391 | 442.7 |
| tt, typical | 3.6 | 85 | 4.563 | 6.384 | 444.7 |
| ss, wcs | 3.0 | -20 | 4.544 | 6.598 | 411.7 |
| ss, wcs | 3.6 | -20 | 4.531 | 6.578 | 415.9 |
| ss, wcs | 3.0 | 85 | 4.388 | 6.114 | 451.5 |
| ss, wcs | 3.6 | 85 | 4.373 | 6.118 | 452.8 |
| ff, bcs | 3.0 | -20 | 4.904 | 7.066 | 411.3 |
| ff, bcs | 3.6 | -20 | 4.889 | 7.042 | 415.5 |
| ff, bcs | 3.0 | 85 | 4.812 | 6.719 | 432.7 |
| ff, bcs | 3.6 | 85 | 4.793 | 6.706 | 435.4 |

6.0 GHz lies inside the code range at every crossing: code 31 is 1.9% above it at the slowest (ss, 3.0 V, 85 C,
where the trim bench of the clean-clone CI run at 30fbc19 keeps code 28) and code 0 18% under it at the fastest
(ff, 3.0 V, -20 C). The drop at code 0 is 402 to 409 mV everywhere.

## Documents

The datasheet (`doc/datasheet.rst`) gives the ports, operating conditions, calibration sequence, every row of the
specification with its figures and their source, and the main curves. The design notes (`doc/notes.rst`) record each design failure met so far, with its cause and fix, and the
attempts at the rows that are still unmet. The project's table of the plan's review findings, with the run that
covers each, is in `doc/design_review.rst`.
