# KOSTEP

KOSTEP is a self-calibrating triple-push ring VCO that gives 6.0 GHz for the serial readout lane of a CMOS image
sensor, in IHP SG13G2. A three-stage differential ring runs at 2.0 GHz. One side of each stage drives an NMOS tap
through a cap_cmim, and the three taps, 120 degrees apart and biased near threshold, share one rppd load. The
fundamental and second harmonic cancel at that summing node and the third harmonic adds. A replica half-stage
holds the load drop at 400 mV, so the swing stays put while a 5-bit DAC moves the tail current. Everything on the
1.2 V side runs from an on-chip source-follower regulator, because the 3.0 to 3.6 V rail is shared with readout
logic.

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
| `kostep_stage` | xschem/kostep_stage.sch | NMOS pair, NMOS tail on vtail, PMOS triode loads on vbp |
| `kostep_replica` | xschem/kostep_replica.sch | half-stage and OTA that set vbp for a 400 mV load drop |
| `kostep_combiner` | xschem/kostep_combiner.sch | three coupled taps on a shared rppd load, three dummy taps |
| `kostep_buffer` | xschem/kostep_buffer.sch | coupled common-source stages into the 30 fF next stage |
| `kostep_div8` | xschem/kostep_div8.sch | differential-to-CMOS converter and three TSPC divide-by-2 stages |
| `kostep_core` | spice/kostep_core.spice | everything on vdd12 and vdd12d |
| `kostep` | spice/kostep.spice | analog top: regulator and core |

The leaf cells are xschem schematics, netlisted to `build/netlist/` by `make netlist`. The regulator, divider and
the four core cells (bias, DAC, stage, replica) are typed out by the scripts in `xschem/gen/` (`ldo.py`,
`div8.py`, `core.py`), and a test checks that the committed schematics equal their output, so a change goes into
the script. The combiner and buffer schematics are edited as text directly. The two levels above are
hand-written SPICE. The regulator's feedback input and the replica's load gate are ports of their cells and are
tied one level up, so that the loop benches can open them without a change to the product netlist.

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

`make test` netlists the schematics, runs the measurement's own tests with pytest, and runs
`signoff run signoff/kostep.toml` whole. `make main` prints the start-up bench's figures (settle time, output
frequency, divide ratio) and the output bench's rejection, swing and frequency at code 16. While designing, one
bench at one corner is run with `signoff sim signoff/kostep.toml BENCH --corner tt`. What is not met yet, and every
part not built yet, is listed with its reason in `signoff/pending`, which the run prints.

## Benches

Every bench is a plain ngspice deck under `benches/`. Each instantiates `kostep` (or, for the loops, its blocks
with one loop opened) with real source impedances and edges, a 30 fF next stage on out and 10 fF on clk_div.
Frequency, rejection, swing and per-period frequency come from one numpy measurement, `kostep/measure.py`, run
after the deck.

| Bench | Deck | What it runs | Figures judged | Design figures printed | Wall time a corner |
|---|---|---|---|---|---|
| out | benches/out.sp | `kostep` at codes 0 and 31 (and 30 mismatch samples at code 16, tt), from its operating point with a 2 mV kick, 25 ns at 1 ps, measured over the last 15 ns | frej_db, h2rej_db, swing_mvpp, idd_ma | fout_ghz | 63 s to 1.6 min |
| trim | benches/trim.sp | binary search over code (20 ns runs at 2 ps), then the found and next codes and codes 0 and 31 | err_pct, swing_flat_db | trim_code, fout_code0_ghz, fout_code31_ghz | 5.1 min to 6.8 min |
| ripple | benches/ripple.sp | `kostep` at codes 0 and 31, 20 ns at the corner's rail, then a 100 mV, 10 MHz square with 1 ns edges to 130 ns, 2 ps | dev_pct | vdd12_peak_mv | 2.8 min to 4.3 min |
| start | benches/start.sp | the trim search (keeping the nearer of the found and next codes), a steady reference at that code, then 555 ns from en rising at 5 ns, 2 ps | settle_ns, fout_ghz, div_ratio | start_code, vdd12, vx, vbp and vtail settle times, largest hv gate voltage with en low and high | 15.3 min to 19.8 min |
| reg_loop | benches/reg_loop.sp | regulator loop opened at the OTA's feedback input, AC | pm_deg | unity_hz, vdd12_v, vdd12d_v | 1 s to 3 s |
| rep_loop | benches/rep_loop.sp | replica loop opened between the OTA output and the replica load, AC | pm_deg | vbp_v, OTA pair, diode and tail margins (vds less vdsat) | 1 s to 7 s |
| stage | benches/stage.sp | stage 1 at code 31, ring closed at DC and opened for AC | gain | gain_2ghz, ring_cm_v | 2 s |

Wall times are of single runs with up to eight runs at once. The whole of `.ci/run` took 31 minutes on eight cores at commit a8af0c4 and 28 minutes at commit 0bb66c5, near the 30 minutes aimed at; the start bench's 555 ns runs at 2 ps take most of it.

## Documents

The design notes (`doc/notes.rst`) record each design failure met so far, with its cause and fix, and the
attempts at the rows that are still unmet. The project's table of the plan's review findings, with the run that
covers each, is in `doc/design_review.rst`.
