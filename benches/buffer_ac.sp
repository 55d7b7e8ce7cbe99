kostep_buffer small-signal gain from the summing node
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.option method=gear reltol=1e-4
.include ../build/netlist/kostep_buffer.spice

xbuffer vdd12d 0 sum dummy ibuf out kostep_buffer
cload out 0 30f

* supply and bias
vsup supply 0 1.2
rsup supply vdd12d 1
ibuf vdd12d ibuf 20u

* summing and dummy nodes in antiphase, each 300 ohm with 40 fF, dc from the combiner
vin drive 0 dc 0 ac 1
einv drive_b 0 drive 0 -1
rsum drive sum_dc 300
csum sum_dc 0 40f
vsum sum_dc sum 0
rdummy drive_b dummy_dc 300
cdummy dummy_dc 0 40f
vdummy dummy_dc dummy 0
vcm common 0 1.0
rcm_sum sum common 100k
rcm_dummy dummy common 100k

.control
set num_threads=1
op
let idd_ma = -i(vsup)*1e3
print idd_ma
ac lin 22 4.7e9 6.8e9
let gain = mag(v(out)/v(sum))
meas ac band_min min gain
ac lin 3 2e9 6e9
let gain = mag(v(out)/v(sum))
meas ac gain_2g find gain at=2e9
meas ac gain_4g find gain at=4e9
meas ac gain_6g find gain at=6e9
ac lin 1 6e9 6e9
let cin_sum_ff = imag(i(vsum)/v(sum))/(2*pi*6e9)*1e15
let cin_dummy_ff = imag(i(vdummy)/v(dummy))/(2*pi*6e9)*1e15
print cin_sum_ff cin_dummy_ff

* sum and dummy in phase
alter einv gain=1
ac lin 3 2e9 4e9
let cm_gain = mag(v(out)/v(sum))
meas ac cm_2g find cm_gain at=2e9
meas ac cm_4g find cm_gain at=4e9
.endc
.end
