KOSTEP DAC tail current at every code, and the fine current's weight
.include sources.inc

vsup vsup_in 0 1.2
rsup vsup_in vdd12 0.5

xbias vdd12 0 irefpin ifinepin ildo idac ifn irep itap ibuf kostep_bias
rildo vdd12 ildo 10k
xdac vdd12 dacvss idac ifn c0 c1 c2 c3 c4 vtail kostep_dac

* the dac's ground carries only its tail-bias diode at DC, so its current is the tail current
vtailsense dacvss 0 0

.control
set num_threads=1

* table with no fine current
alter ifine_src dc = 0
set code = 0
repeat 32
  let level0 = 1.2 * ($code % 2)
  let level1 = 1.2 * (floor($code / 2) % 2)
  let level2 = 1.2 * (floor($code / 4) % 2)
  let level3 = 1.2 * (floor($code / 8) % 2)
  let level4 = 1.2 * (floor($code / 16) % 2)
  alter vc0 dc = $&level0
  alter vc1 dc = $&level1
  alter vc2 dc = $&level2
  alter vc3 dc = $&level3
  alter vc4 dc = $&level4
  op
  let tail = i(vtailsense)
  echo dac_tail $code $&tail
  let next = $code + 1
  set code = $&next
end

* code 16 again with the fine current at mid-range
alter vc0 dc = 0
alter vc1 dc = 0
alter vc2 dc = 0
alter vc3 dc = 0
alter vc4 dc = 1.2
alter ifine_src dc = 10u
op
let tail = i(vtailsense)
echo fine_tail 1e-05 $&tail
.endc
.end
