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

RESULTS_TABLE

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

The leaf cells are xschem schematics, netlisted to `build/netlist/` by `make netlist`. The two levels above are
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

The project needs the machine's `ngspice`, `xschem`, the IHP SG13G2 kit under `$PDK_ROOT` and the sign-off
command `signoff`. `signoff` is the project's sign-off: only a last line of SIGNOFF PASS is signed off. The main
job, the whole circuit from enable at typical with its frequency and rejection printed, is

    make main

and the tests, which CI runs through `.ci/run`, are

    make test

`make test` netlists the schematics, runs the measurement's own tests with pytest, and runs
`signoff run signoff/kostep.toml` whole. While designing, one bench at one corner is run with
`signoff sim signoff/kostep.toml BENCH --corner tt`. What is not met yet, and every part not built yet, is listed
with its reason in `signoff/pending`, which the run prints.

## Benches

Every bench is a plain ngspice deck under `benches/`. Each instantiates `kostep` (or, for the loops, its blocks
with one loop opened) with real source impedances and edges, a 30 fF next stage on out and 10 fF on clk_div.
Frequency, rejection, swing and per-period frequency come from one numpy measurement, `kostep/measure.py`, run
after the deck.

BENCH_TABLE
