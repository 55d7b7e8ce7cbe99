* references and code bits, each through a real source impedance
.param code=16 ifine=10u
* ring common mode at the balanced operating point, for a 20 mV differential kick
.param ring_cm=1.09
.param bit0={floor(code)-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)} bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)-2*floor(code/16)} bit4={floor(code/16)-2*floor(code/32)}

vref_src vref_in 0 {vref}
rref vref_in vrefpin 100
iref_src 0 irefpin {iref}
riref irefpin 0 10meg
ifine_src 0 ifinepin {ifine}
rifine ifinepin 0 10meg

* code bits from 1.2 V logic, 1 kohm drivers
vc0 c0_in 0 {1.2*bit0}
rc0 c0_in c0 1k
vc1 c1_in 0 {1.2*bit1}
rc1 c1_in c1 1k
vc2 c2_in 0 {1.2*bit2}
rc2 c2_in c2 1k
vc3 c3_in 0 {1.2*bit3}
rc3 c3_in c3 1k
vc4 c4_in 0 {1.2*bit4}
rc4 c4_in c4 1k
