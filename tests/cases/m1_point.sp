* M1 at the plan's bias: 200/1 um in 20 fingers, 16 uA, drain at 1.6 V, tt
.lib cornerMOShv.lib mos_tt
.temp 27

Vg g 0 0.5
Vd d 0 1.6
XM1 d g 0 0 sg13_hv_nmos w=200u l=1u ng=20

.control
option numdgt=10 reltol=1e-7 abstol=1e-18 vntol=1e-10
dc vg 0.3 0.8 1m
let drain = -i(vd)
let gm = deriv(drain)
meas dc vgs find v(g) when drain=16u
meas dc gm find gm when drain=16u
let gm_id = gm / 16u
print vgs gm gm_id
.endc
.end
