Review case S1: first shaper section with ideal elements, swing of the OTA output for a 1 V step at out
.param gain=4 tau=1u c2=0.5p
.param c1={gain*c2} r2={tau/c2} c3=1p r3={tau/c3}
Vref vref 0 0.55
Vout out 0 pwl(0 0.55 100n 0.55 101n 1.55)
C1 out vg {c1}
C2 vg ota {c2}
R2 vg ota {r2}
Eota ota vref vref vg 1e5
R3 ota shout {r3}
C3 shout vref {c3}
.control
tran 1n 5u
meas tran ota_low min v(ota)
meas tran shout_low min v(shout)
let ota_step = 0.55 - ota_low
let shout_step = 0.55 - shout_low
echo "ota_step = $&ota_step"
echo "shout_step = $&shout_step"
.endc
.end
