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

Figures from the schematics, made by `bash .ci/run` (which runs `signoff run signoff/kostep.toml`) on a clean clone at commit a8af0c4. Each is the worst over the codes that the row names at that corner; the mismatch rows are the worst of 30 samples at tt. "no value" is a run whose measurement found no result, which fails its row. The table was printed by
`tools/results_table.py` from the run's values and completed by hand from the run folders for the three rows
that gave no value at ff_hot only (supply_ripple, startup, main_corners), and "not built" marks the rows whose
bench is not built yet.

| Row | Limit | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|---|
| trim_error | at most 1 | 0.1816 | 0.08251 | 0.5579 | % |
| fundamental_rejection | at least 12 | 7.113 | 4.917 | -36.21 | dB |
| fundamental_rejection_mismatch | at least 12 | -16.07 |  |  | dB |
| second_harmonic_rejection | at least 20 | 24.94 | 22.98 | -11.84 | dB |
| second_harmonic_rejection_mismatch | at least 20 | 4.032 |  |  | dB |
| swing | at least 150 | 7.07 | 23.96 | 0.0002768 | mV |
| supply_ripple | at most 0.5 | 0.07023 | 0.106 | no value | % |
| calibrated_error | at most 1.5 | not built | not built | not built | % |
| supply_current | at most 15 | 5.571 |  |  | mA |
| regulator_phase_margin | at least 45 | 71.83 | 72.88 | 70.55 | deg |
| startup | at most 500 | 243.6 | 282.2 | no value | ns |
| model_agreement | at most 2 | not built | not built | not built | % |
| code_step | at most 2 | not built | not built | not built | % |
| stage_gain | at least 2.5 |  | 2.733 |  | V/V |
| replica_phase_margin | at least 45 | 56.83 | 58.16 | 53.22 | deg |
| main_typical | 5.94 to 6.06 | 6.011 |  |  | GHz |
| main_corners | 23.9 to 24.1 | 24 | 24 | no value | x |
| logic_bench | at most 0 | not built |  |  |  |
| logic_reset | at most 0 | not built |  |  |  |
| flow_slack_slow | at least 0 | not built |  |  | ns |
| flow_slack_fast | at least 0 | not built |  |  | ns |
| flow_violations | at most 0 | not built |  |  |  |
| fundamental_rejection_stretch (stretch) | at least 20 | 7.113 | 4.917 | -36.21 | dB |
| swing_flatness (stretch) | at most 2 | 1.23 | 1.998 | 43.32 | dB |

Design figures of the same run: output frequency from enable at typical 6.011 GHz at code 15 (ss_cold 6.003 GHz
at code 17); vdd12 settles in 149 ns (ss_cold 181 ns), vx in 295 ns (347), vbp in 238 ns (276) and vtail in 186 ns
(197) after en rises; the largest hv gate voltage (the follower gate and the two enable switch gates) is 1.93 V
with en low and 2.25 V with en high at typical, 2.35 V at ss_cold; the vdd12 ripple peak is 2.9 to 3.7 mV. The stage
gain is 2.41 at tt and 2.11 at ff_hot (`signoff sim signoff/kostep.toml stage --corner tt` and `--corner ff_hot` at
commit a8af0c4).

The figures are from the schematics with estimated wire loads, at the three corners of the specification (tt:
3.3 V, 27 C; ss_cold: 3.0 V, -20 C, slow MOS, worst-case resistors and capacitors; ff_hot: 3.6 V, 85 C). Every
row that is not met, and every part that is not built yet, stands with its reason in `signoff/pending`.

The circuit works at typical and at ss_cold: from enable, the regulator, bias, replica and ring start by
themselves, the trim search finds a code near the middle of the range, and the output settles at 6.0 GHz with
the divider giving exactly one twenty-fourth of it. The regulator and replica loops are stable at every corner.
The output swing is far under the specification, because the ring swings only about 100 mV and the taps then make
little third harmonic, and the rejection rows are met only in part. At ff_hot the ring's stage gain is 2.1 and
the ring does not start from enable.
The design notes give the analysis (Ring swing limited by the stage gain) and the three attempts (Attempts at
the output swing).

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
| out | benches/out.sp | `kostep` at codes 0 and 31 (and 30 mismatch samples at code 16, tt), from its operating point with a 2 mV kick, 30 ns at 1 ps, measured over the last 15 ns | frej_db, h2rej_db, swing_mvpp, idd_ma, drift_pct, ring_swing_mvpp (own rows) | fout_ghz, div_ratio | OUT_TIME |
| trim | benches/trim.sp | binary search over code (24 ns runs at 2 ps), keeping the nearer of the found and next codes, then codes 0 and 31, each measured over its last 10 ns | err_pct, swing_flat_db, drift_pct (own row) | trim_code, fout_code0_ghz, fout_code31_ghz | TRIM_TIME |
| ripple | benches/ripple.sp | `kostep` at codes 0 and 31, 20 ns at the corner's rail, then a 100 mV, 10 MHz square with 1 ns edges to 130 ns, 2 ps | dev_pct, drift_pct of the reference window (own row) | vdd12_peak_mv | RIPPLE_TIME |
| start | benches/start.sp | the trim search, then 555 ns from en rising at 5 ns at the found code, 2 ps; the final frequency is taken over the run's last 40 ns | settle_ns, fout_ghz, div_ratio, drift_pct of the last 40 ns (own row) | start_code, vdd12, vx, vbp and vtail settle times, largest hv gate voltage with en low and high | START_TIME |
| reg_loop | benches/reg_loop.sp | regulator loop opened at the OTA's feedback input, AC | pm_deg | unity_hz, vdd12_v, vdd12d_v | REG_TIME |
| rep_loop | benches/rep_loop.sp | replica loop opened between the OTA output and the replica load, AC | pm_deg | vbp_v, OTA pair, diode and tail margins (vds less vdsat) | REP_TIME |
| stage | benches/stage.sp | stage 1 at code 31, ring closed at DC and opened for AC | gain | gain_2ghz, ring_cm_v | STAGE_TIME |
| ring | benches/ring.sp (signoff/kostep_ring.toml) | the extracted `kostep_ring` from a 1.2 V rail with the bias, DAC and buffer schematics and the 30 fF load, codes 0 and 31, 25 ns at 1 ps, measured at the summing node over the last 15 ns | frej_db | fout_ghz, drift_pct, dac_code | RING_TIME |

Wall times are of single runs with up to eight runs at once. The whole of `.ci/run` took 31 minutes on eight cores at commit a8af0c4 and 28 minutes at commit 0bb66c5, near the 30 minutes aimed at; the start bench's 555 ns runs at 2 ps take most of it.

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
