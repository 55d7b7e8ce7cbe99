# KOSTEP

KOSTEP is a self-calibrating triple-push ring VCO that gives 6.0 GHz for the serial readout lane of a CMOS image
sensor, in IHP SG13G2. A three-stage differential ring runs at 2.0 GHz. Each stage has an NMOS input pair and,
beside it, a cross-coupled NMOS pair on a tail of its own, under PMOS triode loads. Each of the six ring nodes
drives a small source follower, and the followers on one side of each stage drive NMOS taps through cap_cmim. The
three taps, 120 degrees apart, share one rppd load through a cascode, so the fundamental and second harmonic
cancel at that summing node and the third harmonic adds. The other three followers drive identical dummy taps. A
replica half-stage holds the load drop at 400 mV while a 5-bit DAC moves the tail current. Everything on the 1.2 V
side runs from an on-chip source-follower regulator, because the 3.0 to 3.6 V rail is shared with readout logic.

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
VALUES` from the values of `bash .ci/run` on a clean clone at commit 6c7cd0b, which runs `signoff run` on both
configurations. Each figure is the worst over the codes that the row names at that corner, and the mismatch rows
are the worst of 30 samples at tt. The last column says which netlist made it: the whole circuit still runs on the
schematics with estimated wire loads, and only the drawn core's own row runs on the extracted `kostep_ring`.
"no value" marks a row whose bench is not built yet (model, logic and flow). Corners: tt at 3.3 V and 27 C;
ss_cold at 3.0 V, -20 C, slow MOS, worst-case resistors and capacitors; ff_hot at 3.6 V, 85 C, fast MOS,
best-case passives.

| Row | Limit | tt | ss_cold | ff_hot | Unit | Netlist |
|---|---|---|---|---|---|---|
| trim_error | at most 1 | 0.1555 | 0.3609 | 0.3824 | % | schematic |
| fundamental_rejection | at least 12 | 15.61 | 15.42 | 7.481 | dB | schematic |
| fundamental_rejection_mismatch | at least 12 | -20.9 |  |  | dB | schematic |
| second_harmonic_rejection | at least 20 | 33.72 | 30.69 | 30.71 | dB | schematic |
| second_harmonic_rejection_mismatch | at least 20 | -2.846 |  |  | dB | schematic |
| swing | at least 150 | 44.2 | 92.83 | 7.685 | mV | schematic |
| supply_ripple | at most 0.5 | 0.1569 | 0.1733 | 0.1358 | % | schematic |
| calibrated_error | at most 1.5 | no value | no value | no value | % | not run |
| supply_current | at most 15 | 12.91 |  |  | mA | schematic |
| regulator_phase_margin | at least 45 | 73.42 | 73.99 | 72.98 | deg | schematic |
| startup | at most 500 | 214.3 | 314.8 | 244 | ns | schematic |
| model_agreement | at most 2 | no value | no value | no value | % | not run |
| code_step | at most 2 | no value | no value | no value | % | not run |
| stage_gain | at least 2.5 |  | 6.339 |  | V/V | schematic |
| replica_phase_margin | at least 45 | 62.03 | 61.94 | 61.16 | deg | schematic |
| main_typical | 5.94 to 6.06 | 6.009 |  |  | GHz | schematic |
| main_corners | 23.9 to 24.1 | 24 | 24 | 24 | x | schematic |
| logic_bench | at most 0 | no value |  |  |  | not run |
| logic_reset | at most 0 | no value |  |  |  | not run |
| flow_slack_slow | at least 0 | no value |  |  | ns | not run |
| flow_slack_fast | at least 0 | no value |  |  | ns | not run |
| flow_violations | at most 0 | no value |  |  |  | not run |
| fundamental_rejection_stretch (stretch) | at least 20 | 15.61 | 15.42 | 7.481 | dB | schematic |
| swing_flatness (stretch) | at most 2 | 9.279 | 10.36 | 9.306 | dB | schematic |
| stage_gain_budget (stretch) | at least 4 | 3.418 | 6.339 | 2.316 | V/V | schematic |
| ring_swing_budget (stretch) | at least 200 | 207.9 | 234 | 152.6 | mV | schematic |
| swing_budget (stretch) | at least 200 | 44.2 | 92.83 | 7.685 | mV | schematic |
| supply_current_budget (stretch) | at most 13.5 | 12.91 |  |  | mA | schematic |
| out_drift | at most 0.05 | 0.01956 | 0.03084 | 0.007267 | % | schematic |
| trim_drift | at most 0.05 | 0.02283 | 0.03076 | 0.00783 | % | schematic |
| ripple_drift | at most 0.05 | 0.02418 | 0.02763 | 0.01578 | % | schematic |
| start_drift | at most 0.05 | 0.005974 | 0.01051 | 0.003708 | % | schematic |
| ring_fundamental_rejection | at least 12 | -7.039 | -5.185 | -12.22 | dB | extracted ring |

Design figures of the same run (schematic): the start bench's search ends at code 17 at tt, 18 at ss_cold and 13 at
ff_hot, and the output from enable is 6.009, 5.977 and 5.978 GHz there. vdd12 settles in 126 to 162 ns after en
rises, vx in 256 to 353 ns, vbp in 214 to 237 ns and vtail in 237 to 244 ns. The largest hv gate voltage over the
corners is 2.10 V with en low and 2.44 V with en high. The vdd12 ripple peak is 3.3 to 3.7 mV
at tt. Codes 0 and 31 give 4.71 and 6.97 GHz at tt, 4.58 and 6.88 at ss_cold, and 4.97 and 7.22 at ff_hot. The
smallest ring-node swing is 208 mVpp at tt, 234 at ss_cold and 153 at ff_hot, and the stage gain 3.4, 6.3 and 2.3.
At tt code 0 the output swings 128 mVpp with 23.5 dB of fundamental rejection, at code 31 44 mVpp with 15.6 dB.
The extracted core's ring bench gives 3.50 and 5.24 GHz at tt for codes 0 and 31. The same bench on the schematic
gave 4.94 and 7.28 GHz (`signoff sim signoff/kostep_ring.toml ring --corner tt --schematic --at code=0,31`, run on
the layout branch before the combiner's last change, so it is a guide only).

The ring, regulator, bias and replica do their job at every corner: from enable the core starts by itself, the
trim search finds a code inside the range, the output settles at 6.0 GHz within the start-up limit and the divider
gives exactly one twenty-fourth of it, the loops are stable, and the supply ripple moves the frequency by under
0.2%. The triple push itself falls short. The cross-coupled ring swings 200 to 260 mVpp a node at tt and ss_cold
(about 155 at ff_hot), but at 2 GHz its node waveform is nearly a sine, and the taps behind the followers see only
about 74 mV. Their third harmonic then stays far under their fundamental, so the output swing is under the
specification at most corners, and a few percent of current mismatch between taps leaves the fundamental above the
third harmonic in every mismatch sample. The drawn core is DRC and LVS clean, but it runs 30% slower than the
schematic, because the generated transistors hold about 40 fF on each phase net. The design notes give the analysis
and the recorded attempts (Attempts at the output swing and the mismatch rows, Extracted ring slower than the
schematic), and every unmet row stands with its reason in `signoff/pending`.

## Blocks

| Cell | Source | Function |
|---|---|---|
| `kostep_ldo` | xschem/kostep_ldo.sch | sg13_hv OTA and source followers for vdd12 and vdd12d, enable shifter |
| `kostep_bias` | xschem/kostep_bias.sch | iref and ifine mirrors for the OTA tails, the DAC, the taps and the buffer |
| `kostep_dac` | xschem/kostep_dac.sch | base current, five binary-weighted bits and the fine current into the tail-bias diode |
| `kostep_stage` | xschem/kostep_stage.sch | NMOS input pair and cross-coupled pair, each on its own tail of unit devices on vtail, PMOS triode loads on vbp |
| `kostep_replica` | xschem/kostep_replica.sch | half stage with an input and a cross device, each on its own tail unit, and the OTA that sets vbp for a 400 mV load drop |
| `kostep_combiner` | xschem/kostep_combiner.sch | six source followers, three coupled taps into a cascode and a shared rppd load, three dummy taps with a matched load |
| `kostep_buffer` | xschem/kostep_buffer.sch | five common-source stages coupled through high-pass networks into the 30 fF next stage |
| `kostep_div8` | xschem/kostep_div8.sch | differential-to-CMOS converter and three TSPC divide-by-2 stages |
| `kostep_ring` | spice/kostep_ring.spice, layout/kostep_ring.tcl | the drawn core: three stages, replica and combiner with both loops closed |
| `kostep_core` | spice/kostep_core.spice | everything on vdd12 and vdd12d |
| `kostep` | spice/kostep.spice | analog top: regulator and core |

The leaf cells are xschem schematics, netlisted to `build/netlist/` by `make netlist`. They are typed out by the
scripts in `xschem/gen/` (`ldo.py`, `div8.py`, `core.py` for the bias, DAC, stage and replica, `combiner.py` for the
combiner and buffer), and a test checks that the committed schematics equal their output, so a change goes into
the script. The levels above are hand-written SPICE. The regulator's feedback input and the replica's load gate
are ports of their cells and are tied one level up, so that the loop benches can open them without a change to the
product netlist. vbp and vx are ports of `kostep_ring` only so that the benches can probe them on the drawn cell.

`kostep_ring` is drawn by `layout/kostep_ring.tcl`, one Magic script built from a table of devices at its top:
the replica, three identical stages and a dummy stage in a row, the followers inside the stages, six ring wires of
equal length and layer (the closing wire included), and the taps with their coupling capacitors in one cluster
with wires of equal length to the summing node. `make layout` writes `build/layout/kostep_ring.gds`, and the LVS
netlist is the same schematics without their estimated wire loads. `make kit-rules` runs the project's own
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
shortest bench once at the crossings of the ranges (below), outside CI.

## Benches

Every bench is a plain ngspice deck under `benches/`. Each instantiates `kostep` (or, for the loops, its blocks
with one loop opened) with real source impedances and edges, a 30 fF next stage on out and 10 fF on clk_div.
Frequency, rejection, swing and per-period frequency come from one numpy measurement, `kostep/measure.py`, run
after the deck.

| Bench | Deck | What it runs | Figures judged | Design figures printed | Wall time a corner |
|---|---|---|---|---|---|
| out | benches/out.sp | `kostep` at codes 0 and 31 (and 30 mismatch samples at code 16, tt), from its operating point with a 2 mV kick, 30 ns at 1 ps, measured over the last 15 ns | frej_db, h2rej_db, swing_mvpp, idd_ma, drift_pct, ring_swing_mvpp (own rows) | fout_ghz, div_ratio | 2.0 to 4.8 min |
| trim | benches/trim.sp | binary search over code (24 ns runs at 2 ps), keeping the nearer of the found and next codes, then codes 0 and 31, each measured over its last 10 ns | err_pct, swing_flat_db, drift_pct (own row) | trim_code, fout_code0_ghz, fout_code31_ghz | 12.3 min |
| ripple | benches/ripple.sp | `kostep` at codes 0 and 31, 20 ns at the corner's rail, then a 100 mV, 10 MHz square with 1 ns edges to 130 ns, 2 ps | dev_pct, drift_pct of the reference window (own row) | vdd12_peak_mv | 4.7 to 5.0 min |
| start | benches/start.sp | the trim search, then 555 ns from en rising at 5 ns at the found code, 2 ps; the final frequency is taken over the run's last 40 ns | settle_ns, fout_ghz, div_ratio, drift_pct of the last 40 ns (own row) | start_code, vdd12, vx, vbp and vtail settle times, largest hv gate voltage with en low and high | 22.3 to 22.9 min |
| reg_loop | benches/reg_loop.sp | regulator loop opened at the OTA's feedback input, AC | pm_deg | unity_hz, vdd12_v, vdd12d_v | 2 to 7 s |
| rep_loop | benches/rep_loop.sp | replica loop opened between the OTA output and the replica load, AC | pm_deg | vbp_v, OTA pair, diode and tail margins (vds less vdsat) | 1 to 9 s |
| stage | benches/stage.sp | stage 1 at code 31, ring closed at DC and opened for AC | gain | gain_2ghz, ring_cm_v | 1 to 3 s |
| ring | benches/ring.sp (signoff/kostep_ring.toml) | the extracted `kostep_ring` from a 1.2 V rail with the bias, DAC and buffer schematics and the 30 fF load, codes 0 and 31, 25 ns at 1 ps, measured at the summing node over the last 15 ns | frej_db | fout_ghz, drift_pct, dac_code | 7.5 to 8.5 min |

Wall times are of single runs in the clean-clone run of `bash .ci/run` at commit 6c7cd0b, with up to eight runs
at once. That run took 46 minutes on eight cores, over the 30 minutes aimed at: each start run (its own trim search,
then 555 ns at 2 ps) takes 22 minutes and sets the wall time. A trial of the start run at a 5 ps step saved about a
third of its time but moved the output frequency by 0.075% against the 2 ps run, more than the 0.05% allowed.

## Crossings

Each block's shortest bench was run once at the crossings of the specification's ranges with `make crossings`
at commit 10a7d94 (schematic, codes 0 and 31 where the bench takes a code, no mismatch). Figures are the worse of
the two codes unless both are given.

| Crossing | MOS, rail, temperature, passives | reg_loop pm_deg | rep_loop pm_deg | stage gain | out frej_db (0 / 31) | out swing_mvpp (0 / 31) | out h2rej_db |
|---|---|---|---|---|---|---|---|
| ss_cold_high | ss, 3.6 V, -20 C, wcs | 73.9 | 61.5 | 6.55 | 33.8 / 16.0 | 318 / 98 | 30.9 |
| ff_hot_low | ff, 3.0 V, 85 C, bcs | 73.1 | 61.9 | 2.28 | 13.6 / 6.7 | 20 / 7 | 30.4 |
| ss_bcs | ss, 3.0 V, -20 C, bcs | 72.8 | 60.2 | 6.33 | 26.8 / 19.4 | 149 / 54 | 35.9 |
| ff_wcs | ff, 3.6 V, 85 C, wcs | 74.1 | 63.6 | 2.32 | 15.1 / 6.1 | 46 / 14 | 27.2 |

The regulator and replica loops hold their margins at every crossing, and the divider divides by 24.00 in every out
run. The replica OTA's tail sits 2 mV into triode at ss_bcs and ss_cold_high, code 31. The two fast crossings
behave as ff_hot does: the stage gain falls to 2.3, under the 2.5 that the specification sets at the slow and cold
corner, the ring swings about 150 mVpp, and the fundamental rejection at code 31 and the swing are missed. These
are the rows already listed as unmet at ff_hot, so no new row was added.

## Documents

The design notes (`doc/notes.rst`) record each design failure met so far, with its cause and fix, and the
attempts at the rows that are still unmet. The project's table of the plan's review findings, with the run that
covers each, is in `doc/design_review.rst`.
