* CSA with ideal bias: operating point and the loop gain by Tian's probe between out and fb
.lib cornerMOShv.lib mos_{process}
.lib cornerRES.lib res_{res}
.lib cornerCAP.lib cap_{cap}
.temp {temp}

Vdd vdd 0 {vdd}

* Amplifier
XM1 d1 in 0 0 sg13_hv_nmos w=170u l=0.55u ng=17
XM8 a1 vbc d1 0 sg13_hv_nmos w=20u l=1u ng=2
XM2 a1 a1 vdd vdd sg13_hv_pmos w=8u l=5u ng=4
XM3 c3 a1 vdd vdd sg13_hv_pmos w=2u l=5u ng=1
XM4 v2 vcasc c3 c3 sg13_hv_pmos w=4u l=1u ng=2
XM5 v2 vbn 0 0 sg13_hv_nmos w=2u l=5u ng=1
XM7 out v2 0 0 sg13_hv_nmos w=20u l=1u ng=2
XM6 out vbp vdd vdd sg13_hv_pmos w=8u l=2u ng=4
Cm out m {cm}
Rm m v2 {rm}

* Bias currents and their diodes
Ivbn vdd vbn 3.2u
XM5b vbn vbn 0 0 sg13_hv_nmos w=2u l=5u ng=1
Ivbp vbp 0 12u
XM6b vbp vbp vdd vdd sg13_hv_pmos w=8u l=2u ng=4
Vvcasc vdd vcasc 2.3

* Replica of M8 and M1 for vbc
Irep vdd vbc 1u
XM8r vbc vbc vref 0 sg13_hv_nmos w=2u l=1u ng=1
XM1r vref vref 0 0 sg13_hv_nmos w=10u l=0.55u ng=1

* The bias nets are held at AC ground, as the model takes them
Cvbc vbc 0 1
Cvbn vbn 0 1
Cvbp vbp vdd 1

* Feedback, detector and load
Cf fb in {cf}
Rf fb in {rf}
Vi out fb dc 0 ac 0
Ii 0 out dc 0 ac 0
Cdet in 0 {cdet}
C1 out 0 {c1}

.control
option numdgt=8
op

* Bias of each device
let id_m1 = @n.xm1.nsg13_hv_nmos[ids]
let vds_m1 = @n.xm1.nsg13_hv_nmos[vds]
let vsb_m1 = @n.xm1.nsg13_hv_nmos[vsb]
print id_m1 vds_m1 vsb_m1
let id_m8 = @n.xm8.nsg13_hv_nmos[ids]
let vds_m8 = @n.xm8.nsg13_hv_nmos[vds]
let vsb_m8 = @n.xm8.nsg13_hv_nmos[vsb]
print id_m8 vds_m8 vsb_m8
let id_m2 = @n.xm2.nsg13_hv_pmos[ids]
let vds_m2 = @n.xm2.nsg13_hv_pmos[vds]
let vsb_m2 = @n.xm2.nsg13_hv_pmos[vsb]
print id_m2 vds_m2 vsb_m2
let id_m3 = @n.xm3.nsg13_hv_pmos[ids]
let vds_m3 = @n.xm3.nsg13_hv_pmos[vds]
let vsb_m3 = @n.xm3.nsg13_hv_pmos[vsb]
print id_m3 vds_m3 vsb_m3
let id_m4 = @n.xm4.nsg13_hv_pmos[ids]
let vds_m4 = @n.xm4.nsg13_hv_pmos[vds]
let vsb_m4 = @n.xm4.nsg13_hv_pmos[vsb]
print id_m4 vds_m4 vsb_m4
let id_m5 = @n.xm5.nsg13_hv_nmos[ids]
let vds_m5 = @n.xm5.nsg13_hv_nmos[vds]
let vsb_m5 = @n.xm5.nsg13_hv_nmos[vsb]
print id_m5 vds_m5 vsb_m5
let id_m7 = @n.xm7.nsg13_hv_nmos[ids]
let vds_m7 = @n.xm7.nsg13_hv_nmos[vds]
let vsb_m7 = @n.xm7.nsg13_hv_nmos[vsb]
print id_m7 vds_m7 vsb_m7
let id_m6 = @n.xm6.nsg13_hv_pmos[ids]
let vds_m6 = @n.xm6.nsg13_hv_pmos[vds]
let vsb_m6 = @n.xm6.nsg13_hv_pmos[vsb]
print id_m6 vds_m6 vsb_m6

* Tian's probe: a voltage, then a current, injected at the break
alter vi acmag=1
alter ii acmag=0
ac dec 50 0.1 100g
alter vi acmag=0
alter ii acmag=1
ac dec 50 0.1 100g
let tv = -1/(1-1/(2*(ac1.i(vi)*ac2.v(out)-ac1.v(out)*ac2.i(vi))+ac1.v(out)+ac2.i(vi)))
let mag = db(tv)
let ph = 180*cph(tv)/pi
meas ac crossing when mag=0
meas ac phase find ph when mag=0
let fc_hz = crossing
let pm_deg = 180 + phase
print fc_hz
print pm_deg
.endc
.end
