# KOSTEP

KOSTEP is a self-calibrating triple-push ring VCO that gives 6.0 GHz for the serial readout lane of a CMOS image
sensor, in IHP SG13G2. A three-stage differential ring runs at 2.0 GHz. Each stage has an NMOS input pair and,
beside it, a cross-coupled NMOS pair on a tail of its own, under PMOS triode loads. Each stage drives, through two
cap_cmim couplings, a limiting pre-amplifier whose inputs are biased from its opposite outputs, so that its offset
is nulled at DC, and which switches a differential tap pair on a tail of its own. The tap halves of the three
pairs, 120 degrees apart, share one rppd summing load and the dummy halves a matched load, so each phase puts a
nearly square current into the summing node, the fundamental and second harmonic cancel there and the third
harmonic adds. A buffer with a differential first stage on the summing and dummy nodes drives the 30 fF next stage.
A replica half-stage holds the load drop at 400 mV while a 5-bit DAC moves the tail current. Everything on the 1.2
V side runs from an on-chip source-follower regulator, because the 3.0 to 3.6 V rail is shared with readout logic.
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
VALUES` from the values of `bash .ci/run` on a clean clone at commit 1de6a38 (empty HOME, exit 0, 26.0 minutes on
eight cores), which runs `signoff run` on both configurations: `kostep` ends in SIGNOFF OPEN and `kostep_ring` in
SIGNOFF PASS. Each figure is the worst over the codes that the row names at that corner, and the mismatch rows are
the worst of 30 samples at tt. Every transistor row of the whole circuit ran on the extracted `kostep_ring` (its
parallel fingers merged) with the regulator, bias, DAC, buffer and divider as schematics, and the drawn core's own
row on the extracted cell alone. The model rows come from the model with parameters that its bench measured on the
same circuit at that corner, the logic rows from Icarus and the flow rows from the OpenROAD flow. Corners: tt at
3.3 V and 27 C; ss_cold at 3.0 V, -20 C, slow MOS, worst-case resistors and capacitors; ff_hot at 3.6 V, 85 C, fast
MOS, best-case passives.

| Row | Limit | tt | ss_cold | ff_hot | Unit | Netlist |
|---|---|---|---|---|---|---|
| startup | at most 500 | 229.3 | 284 | 236.3 | ns | extracted kostep_ring with schematic blocks |
| main_typical | 5.94 to 6.06 | 6.005 |  |  | GHz | extracted kostep_ring with schematic blocks |
| main_corners | 23.9 to 24.1 | 24 | 24 | 24 | x | extracted kostep_ring with schematic blocks |
| trim_error | at most 1 | 0.08361 | 0.3021 | 0.1299 | % | extracted kostep_ring with schematic blocks |
| fundamental_rejection | at least 12 | 27.97 | 29.31 | 23.61 | dB | extracted kostep_ring with schematic blocks |
| fundamental_rejection_mismatch | at least 12 | 14.67 |  |  | dB | extracted kostep_ring with schematic blocks |
| second_harmonic_rejection | at least 20 | 40.18 | 32.02 | 36.74 | dB | extracted kostep_ring with schematic blocks |
| second_harmonic_rejection_mismatch | at least 20 | 14.37 |  |  | dB | extracted kostep_ring with schematic blocks |
| swing | at least 150 | 510.5 | 565.5 | 306.1 | mV | extracted kostep_ring with schematic blocks |
| supply_ripple | at most 0.5 | 0.1535 | 0.1719 | 0.1392 | % | extracted kostep_ring with schematic blocks |
| calibrated_error | at most 1.5 | 0.2247 | 0.0008 | 0.2325 | % | model with the real FSM, parameters from the extracted kostep_ring with schematic blocks |
| supply_current | at most 15 | 14.3 |  |  | mA | extracted kostep_ring with schematic blocks |
| regulator_phase_margin | at least 45 | 77.97 | 78.44 | 77.53 | deg | extracted kostep_ring with schematic blocks |
| model_agreement | at most 2 | 0.9727 | 0.8409 | 0.9587 | % | model against the extracted kostep_ring with schematic blocks |
| code_step | at most 2 | 1.472 | 1.564 | 1.363 | % | model, with the DAC's simulated tail currents |
| stage_gain | at least 2.5 |  | 6.836 |  | V/V | extracted kostep_ring with schematic blocks |
| replica_phase_margin | at least 45 | 77.29 | 75.81 | 78.05 | deg | extracted kostep_ring with schematic blocks |
| logic_bench | at most 0 | 0 |  |  |  | model and RTL in Icarus |
| logic_reset | at most 0 | 0 |  |  |  | RTL in Icarus |
| flow_slack_slow | at least 0 | 0.3305 |  |  | ns | OpenROAD flow on the RTL |
| flow_slack_fast | at least 0 | 0.1079 |  |  | ns | OpenROAD flow on the RTL |
| flow_violations | at most 0 | 0 |  |  |  | OpenROAD flow on the RTL |
| fundamental_rejection_stretch (stretch) | at least 20 | 27.97 | 29.31 | 23.61 | dB | extracted kostep_ring with schematic blocks |
| swing_flatness (stretch) | at most 2 | 3.892 | 4.952 | 0.0459 | dB | extracted kostep_ring with schematic blocks |
| stage_gain_budget (stretch) | at least 4 | 4.941 | 6.836 | 3.561 | V/V | extracted kostep_ring with schematic blocks |
| ring_swing_budget (stretch) | at least 200 | 220.5 | 239.6 | 177.1 | mV | extracted kostep_ring with schematic blocks |
| swing_budget (stretch) | at least 200 | 510.5 | 565.5 | 306.1 | mV | extracted kostep_ring with schematic blocks |
| summing_budget (stretch) | at least 20 | 63.01 | 64.99 | 35.39 | mV | extracted kostep_ring with schematic blocks |
| supply_current_budget (stretch) | at most 13.5 | 14.3 |  |  | mA | extracted kostep_ring with schematic blocks |
| out_drift | at most 0.05 | 0.02826 | 0.04084 | 0.0155 | % | extracted kostep_ring with schematic blocks |
| trim_drift | at most 0.05 | 0.02015 | 0.03002 | 0.01175 | % | extracted kostep_ring with schematic blocks |
| ripple_drift | at most 0.05 | 0.0236 | 0.03721 | 0.01598 | % | extracted kostep_ring with schematic blocks |
| start_drift | at most 0.05 | 0.001882 | 0.01091 | 0.0004103 | % | extracted kostep_ring with schematic blocks |
| model_drift | at most 0.05 | 0.02015 | 0.03002 | 0.01175 | % | extracted kostep_ring with schematic blocks |
| ring_fundamental_rejection | at least 12 | 46.38 | 27.88 | 54.61 | dB | extracted ring |

Every row is run and gives a value, the 30 mismatch samples included. Every row is met at every corner except
second_harmonic_rejection_mismatch, and all four planted faults are caught (the crossed drive wires of one slice,
the layout, the DAC bit and the logic slip). The output swing is 306 to 1008 mVpp over the corners and codes 0 and
31, the fundamental is rejected by 23.6 to 37.8 dB and the second harmonic by 32.0 to 47.5 dB. Over the 30 samples
the fundamental is rejected by 14.7 to 43.2 dB, and the second harmonic by 14.4 to 40.1 dB with one sample under
its limit. The calibration (model with the real FSM) lands within 0.24% of 6.0 GHz at every corner, the model
agrees with the extracted core within 0.98% at code 16, the largest code step is 1.56%, and the supply current at
tt code 31 is 14.3 mA. The code range is 1.37 to 1.43 to 1 over the corners, narrower than the specification's 1.45
to 1 at ff_hot, and 6.0 GHz lies inside it at every corner with at least 2.3% to spare (design notes, DAC range
with the kept ring).

The tap pairs make the triple push work: at every corner the summing node carries 35 to 89 mVpp of 6 GHz. The
mismatch rows were held back by the ring and the pre-amplifiers. The kit draws a length error of 2 nm sigma for
each device, and in the ring's triode loads at 0.13 um it set the spacing of the three phases; the loads are now
0.2 um long. The pre-amplifiers' offsets moved the pairs' gate duty by up to 2.9% (CI at commit 3736ab6); each
pre-amplifier's inputs are now biased from its opposite outputs, which holds the gate duty within 49.4 to 50.5% in
this run. Both cost swing at ff_hot, which two more fingers on each cross tail win back (design notes, Length
mismatch of the ring loads, Pre-amplifier offset loop, Ring swing at ff_hot from the cross pair). What is left open
is sample 2 of the 30, whose second harmonic comes from one tap pair's mismatch (18.8 dB between the summing and
dummy nodes), with the buffer gaining 1.7 times more at 4 GHz than at 6 GHz (design notes, Second harmonic of one
sample); it stands with its figures in `signoff/pending`. The regulator-loop bench reports that an operating point
converged only through ngspice's transient fallback; its rows are met.

## Blocks

| Cell | Source | Function |
|---|---|---|
| `kostep_ldo` | xschem/kostep_ldo.sch | sg13_hv OTA and source followers for vdd12 and vdd12d, enable shifter |
| `kostep_bias` | xschem/kostep_bias.sch | iref and ifine mirrors for the OTA tails, the DAC, the taps and the buffer |
| `kostep_dac` | xschem/kostep_dac.sch | base current, five binary-weighted bits and the fine current into the tail-bias diode |
| `kostep_stage` | xschem/kostep_stage.sch | NMOS input pair and cross-coupled pair, each on its own tail of unit devices on vtail (30 and 29 fingers), PMOS triode loads of 0.2 um length on vbp |
| `kostep_replica` | xschem/kostep_replica.sch | half stage with an input and a cross device, each on its own tail unit, and the OTA that sets vbp for a 400 mV load drop |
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
shortest bench once at the crossings of the ranges (below), outside CI. `make logic` runs the calibration logic's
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
| start | benches/start.sp | the trim search (12 ns runs, each code measured over ten periods from 4 ns), then 515 ns from en rising at 5 ns at the code it keeps, 2 ps; the final frequency is taken over the run's last 40 ns | settle_ns, fout_ghz, div_ratio, drift_pct of the last 40 ns (own row) | start_code, vdd12, vx, vbp and vtail settle times, largest hv gate voltage with en low and high | 19.8 to 20.5 min |
| out | benches/out.sp | `kostep` at codes 0 and 31 (and 30 mismatch samples at code 16, tt), 40 ns at 4 ps, measured over the last 15 ns | frej_db, h2rej_db, swing_mvpp, idd_ma, drift_pct, ring_swing_mvpp, sum_h3_mvpp (own rows) | fout_ghz, div_ratio, the summing node's three harmonics, the buffer's gain at each, the duty and phase spacing at the pairs' gates, vdd12d minus vdd12 | 39 to 86 s |
| trim | benches/trim.sp | binary search over code (36 ns runs at 2 ps, each code measured over ten periods from 10 ns, the found and next codes judged from the search's own runs), then codes 0 and 31 in 36 ns runs, each measured over its last 10 ns | err_pct, swing_flat_db, drift_pct (own row) | trim_code, fout_code0_ghz, fout_code31_ghz | 9.9 to 10.1 min |
| ripple | benches/ripple.sp | `kostep` at codes 0 and 31, 30 ns at the corner's rail, then a 100 mV, 10 MHz square with 1 ns edges to 140 ns, 2 ps | dev_pct, drift_pct of the reference window (own row) | vdd12_peak_mv | 4.6 to 6.3 min |
| reg_loop | benches/reg_loop.sp | regulator loop opened at the OTA's feedback input, AC | pm_deg | unity_hz, vdd12_v, vdd12d_v | 4 to 20 s |
| rep_loop | benches/rep_loop.sp | replica loop opened between the OTA output and the replica load, AC | pm_deg | vbp_v, OTA pair, diode and tail margins (vds less vdsat) | 3 to 9 s |
| stage | benches/stage.sp | stage 1 at code 31, ring closed at DC and opened for AC | gain | gain_2ghz, ring_cm_v | 4 to 7 s |
| model | kostep/model_bench.py with benches/model_dac.sp, model_tran.sp and model_cal_tb.sv | DC runs of the DAC with its bias for the tail current of all 32 codes and the fine current's weight, four 36 ns transients of `kostep` at 2 ps side by side (codes 0 and 31, code 16 at the corner's rail and 0.3 V towards 3.3 V), then `kostep_model` with `kostep_cal` in Icarus | cal_err_pct, step_pct, agree_pct, drift_pct (own row) | fmin_ghz, fmax_ghz, range_ratio, cal_code, alpha, g_fine, k_supply_per_v | 150 to 172 s a corner |
| logic | benches/logic.sh with logic_bench.sv, logic_case.sv and logic_reset.sv | 21 self-checking cases of `kostep_cal` around `kostep_model` in Icarus, and the reset test | failures, unknown_outputs | cases, samples | 7 s |
| flow | flow/run.py with flow/config.mk and flow/kostep_cal.sdc | the OpenROAD flow scripts on `kostep_cal`, timed at the slow and fast corners with a 5% derate | slack_slow_ns, slack_fast_ns, violations | drc_errors, antenna_nets, flow_wall_s | 138 s |
| ring | benches/ring.sp (signoff/kostep_ring.toml) | the extracted `kostep_ring` (fingers merged) from a 1.2 V rail with the bias, DAC and buffer schematics and the 30 fF load, codes 0 and 31, 25 ns at 1 ps, measured at the summing node over the last 15 ns | frej_db | fout_ghz, drift_pct, dac_code | 113 to 128 s |

Wall times are of single runs in the clean-clone run of `bash .ci/run` at commit 1de6a38, with up to eight runs at
once (the model bench runs four ngspice of its own). That run took 26.0 minutes on eight cores against 30. The
commits after it change documents, comments, generated schematic text and the pending reasons only, and give the
same netlists. The start-up rows come first in the locked limits, so the three start runs (about 20 minutes each)
begin at once and set the length of the run; the out bench steps at 4 ps, which halves its runs against 2 ps
(design notes, Out bench at 4 ps).

## Crossings

Each block's shortest bench was run once at the crossings of the specification's ranges with `make crossings` at
commit 1269382 (the extracted `kostep_ring` with the other blocks as schematics, codes 0 and 31 where the bench
takes a code, no mismatch). Figures are the worse of the two codes unless both are given.

| Crossing | MOS, rail, temperature, passives | reg_loop pm_deg | rep_loop pm_deg | stage gain | out frej_db (0 / 31) | out swing_mvpp (0 / 31) | out h2rej_db | supply current at code 31, mA |
|---|---|---|---|---|---|---|---|---|
| ss_cold_high | ss, 3.6 V, -20 C, wcs | 78.3 | 75.3 | 6.92 | 37.9 / 29.3 | 1020 / 574 | 32.1 | 13.3 |
| ff_hot_low | ff, 3.0 V, 85 C, bcs | 77.6 | 78.7 | 3.54 | 23.2 / 25.1 | 288 / 301 | 36.5 | 15.4 |
| ss_bcs | ss, 3.0 V, -20 C, bcs | 77.5 | 74.2 | 6.83 | 32.9 / 27.0 | 829 / 490 | 42.4 | 14.1 |
| ff_wcs | ff, 3.6 V, 85 C, wcs | 78.4 | 79.4 | 3.56 | 28.2 / 27.0 | 542 / 417 | 35.0 | 14.5 |

The regulator and replica loops hold their margins at every crossing, the divider divides by 24.00 in every out
run, and every row of the specification is met there. Every operating point converges, the first one of the replica
loop bench at ff_hot_low code 31 only through ngspice's transient fallback after gmin and source stepping failed.
The replica OTA's input pair is up to 0.19 V into triode at code 31 and its tail up to 34 mV at ss_bcs and
ss_cold_high, code 31 (design notes, Replica OTA at code 31). The output swing at ff_hot_low code 31, 143 mVpp
before the ring's cross tail was raised (commit 23ec28b), is now 301 mVpp. The supply current is judged at tt only;
at ff_hot_low code 31 it is 15.4 mA.

## Documents

The datasheet (`doc/datasheet.rst`) gives the ports, operating conditions, calibration sequence, every row of the
specification with its figures and their source, and the main curves. The design notes (`doc/notes.rst`) record each design failure met so far, with its cause and fix, and the
attempts at the rows that are still unmet. The project's table of the plan's review findings, with the run that
covers each, is in `doc/design_review.rst`.
