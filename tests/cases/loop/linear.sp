* The loop model's network of R, C and VCCS, with Tian's probe between out and fb

* M1 (d1 in 0)
G1 d1 0 in 0 {M1_gm}
R1 d1 0 {M1_rds}
C1gs in 0 {M1_cgs}
C1gd in d1 {M1_cgd}
C1gb in 0 {M1_cgb}
C1jd d1 0 {M1_cjd}

* M8 (a1 vbc d1)
G8 a1 d1 0 d1 {M8_gm}
R8 a1 d1 {M8_rds}
C8gs d1 0 {M8_cgs}
C8gd a1 0 {M8_cgd}
C8jd a1 0 {M8_cjd}
C8js d1 0 {M8_cjs}

* M2 (a1 a1 vdd)
G2 a1 0 a1 0 {M2_gm}
R2 a1 0 {M2_rds}
C2gs a1 0 {M2_cgs}
C2gb a1 0 {M2_cgb}
C2jd a1 0 {M2_cjd}

* M3 (c3 a1 vdd)
G3 c3 0 a1 0 {M3_gm}
R3 c3 0 {M3_rds}
C3gs a1 0 {M3_cgs}
C3gd a1 c3 {M3_cgd}
C3gb a1 0 {M3_cgb}
C3jd c3 0 {M3_cjd}

* M4 (v2 vcasc c3), its bulk on its source
G4 v2 c3 0 c3 {M4_gm}
R4 v2 c3 {M4_rds}
C4gs c3 0 {M4_cgs}
C4gd v2 0 {M4_cgd}
C4gb c3 0 {M4_cgb}
C4jd v2 c3 {M4_cjd}

* M5 (v2 vbn vss)
R5 v2 0 {M5_rds}
C5gd v2 0 {M5_cgd}
C5jd v2 0 {M5_cjd}

* M7 (out v2 vss)
G7 out 0 v2 0 {M7_gm}
R7 out 0 {M7_rds}
C7gs v2 0 {M7_cgs}
C7gd v2 out {M7_cgd}
C7gb v2 0 {M7_cgb}
C7jd out 0 {M7_cjd}

* M6 (out vbp vdd)
R6 out 0 {M6_rds}
C6gd out 0 {M6_cgd}
C6jd out 0 {M6_cjd}

* Compensation, feedback, detector, load and wiring
Cm out m {cm}
Rm m v2 {rm}
Cf fb in {cf}
Rf fb in {rf}
Vi out fb dc 0 ac 0
Ii 0 out dc 0 ac 0
Cdet in 0 {cdet}
C1 out 0 {c1}
Cwo out 0 {wiring_out}
Cwi in 0 {wiring_in}

.control
option numdgt=8
op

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

* Loop gain at a few frequencies
meas ac db_10k find mag at=1e4
meas ac deg_10k find ph at=1e4
meas ac db_1meg find mag at=1e6
meas ac deg_1meg find ph at=1e6
meas ac db_30meg find mag at=3e7
meas ac deg_30meg find ph at=3e7
let gain_10k_db = db_10k
let phase_10k_deg = deg_10k
let gain_1meg_db = db_1meg
let phase_1meg_deg = deg_1meg
let gain_30meg_db = db_30meg
let phase_30meg_deg = deg_30meg
print gain_10k_db phase_10k_deg gain_1meg_db phase_1meg_deg gain_30meg_db phase_30meg_deg
.endc
.end
