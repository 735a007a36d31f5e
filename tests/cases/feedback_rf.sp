Rf of csa_feedback with its replica at 50 nA, tt
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include csa_feedback.spice
.temp 27
Vin in 0 0.55
Vfb fb 0 0.551
Vref vref 0 0.55
Ibias 0 gate 50n
Vdiode rdrain gate 0
X1 in fb gate rdrain vref 0 csa_feedback
.control
op
let rf = 0.001 / (-i(Vfb))
echo "rf_ohm = $&rf"
echo "vgate = $&v(gate)"
.endc
.end
