Rf of csa_feedback with Mf and Mr on one gate, tt
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include csa_feedback.spice
* feed.spice gives .param feed (Mr's current) and level (in and vref)
.include feed.spice
.temp 27
Vin in 0 {level}
Vfb fb 0 {level + 0.001}
Vref vref 0 {level}
Ibias 0 gate {feed}

* gate, rgate and rdrain on one node make Mr a diode that drives Mf
X1 in fb gate gate gate vref 0 csa_feedback
.control
op
let rf = 0.001 / (-i(Vfb))
echo "rf_ohm = $&rf"
echo "vgate = $&v(gate)"
.endc
.end
