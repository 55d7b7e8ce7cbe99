* kostep: analog top
.subckt kostep vdd33 vss en vref iref ifine code0 code1 code2 code3 code4 out clk_div

* regulator, feedback tied here so that a loop bench can open it
xldo vdd33 vss en vref vdd12 vdd12 vdd12d ildo kostep_ldo

xcore vdd12 vdd12d vss vref iref ifine code0 code1 code2 code3 code4 ildo out clk_div kostep_core
.ends kostep

.include kostep_core.spice
