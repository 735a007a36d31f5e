* Hand-written in the form signoff extract writes: two Cf units, a dummy and wiring
.subckt feedback_small in fb gate vss
X0 fb in cap_cmim l=4u w=4u
X1 fb fb cap_cmim l=4u w=4u
X2 in fb cap_cmim l=4u
+ w=4u
X3 fb gate in vss sg13_hv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=10u pre_layout=0
Cw0 fb gate 2.4e-16
Cw1 fb in 1e-15
Cw2 in fb 0.5f
Cw3 fb vss 1.45e-14
.ends feedback_small
