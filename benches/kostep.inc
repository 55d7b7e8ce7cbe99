* kostep with its 30 fF next stage and the 10 fF logic input on clk_div
.include ../spice/kostep.spice
.include sources.inc
xk vdd33 0 en vrefpin irefpin ifinepin c0 c1 c2 c3 c4 out clk_div kostep
cout out 0 30f
cdiv clk_div 0 10f
