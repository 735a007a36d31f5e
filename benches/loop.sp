* Loop gain of the channel, opened by Tian's probe between out and fb
.param cdet=1p ileak=100p

Vsupply vdd 0 {vdd}
Vground vss 0 0
Xdut vdd vss in out fb shout tp0 tp1 csa

* Detector: Cdet beside a reverse-biased diode whose saturation current is the leakage
Cdet in vss {cdet}
Vdetector in cathode 0
Ddetector vss cathode detector
.model detector d is={ileak} eg=0 xti=0

* Trim code 1 and the load at shout
Vtrim0 tp0 vss {vdd}
Vtrim1 tp1 vss 0
Cload shout vss 100f


* Tian's probe: a voltage and a current injection at out
Vprobe out fb dc 0 ac 0
Iprobe vss out dc 0 ac 0

* Newton's first guess for in and out, and room for it to converge. Without them the .op can fall back
* to a pseudo-transient that stops with out at vdd, where Mf's slow discharge looks settled.
.nodeset v(in)=0.57 v(out)=0.57
.options itl1=500

.control
op
let ileak_a = i(vdetector)
print ileak_a

alter vprobe acmag=1
alter iprobe acmag=0
ac dec 40 1k 1g
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 1k 1g

* Loop gain from the two runs
let loop = -1/(1-1/(2*(ac1.i(vprobe)*ac2.v(out)-ac1.v(out)*ac2.i(vprobe))+ac1.v(out)+ac2.i(vprobe)))
let magnitude = db(loop)
let phase = 180*cph(loop)/pi
meas ac fc_hz when magnitude=0
meas ac crossing find phase when magnitude=0
let pm_deg = 180 + crossing
print pm_deg
.endc
.end
