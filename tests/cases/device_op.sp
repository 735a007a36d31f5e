* One table point simulated again: DC differences, AC gate charge and noise
.lib cornerMOShv.lib mos_{process}
.temp {temp}

Vg g 0 {vg}
Vd d 0 {vd}
Vs s 0 0
Vb b 0 {vb}
XM1 d g s b {device} w={width}u l={length}u ng=1

* The drain current as a voltage, for the noise output
Hsense sense 0 Vd 1

.control
option numdgt=10 reltol=1e-7 abstol=1e-18 vntol=1e-10
save all @n.xm1.n{device}[vth] @n.xm1.n{device}[vdss]

* Operating point
op
let drain = -{sign} * i(vd)
let vth = @n.xm1.n{device}[vth]
let vdsat = @n.xm1.n{device}[vdss]
print drain vth vdsat

* gm and gds from 1 mV steps either side
dc vg {vg_low} {vg_high} {vg_step}
let gm = -{sign} * (i(vd)[2] - i(vd)[0]) / 2e-3
print gm
dc vd {vd_low} {vd_high} {vd_step}
let gds = -{sign} * (i(vd)[2] - i(vd)[0]) / 2e-3
print gds

* Gate current at 1 MHz, driving one terminal at a time
alter @vg[acmag]=1
ac lin 1 1meg 1meg
let cgg = -imag(i(vg)) / (2 * pi * 1e6)
print cgg
alter @vg[acmag]=0
alter @vd[acmag]=1
ac lin 1 1meg 1meg
let cgd = imag(i(vg)) / (2 * pi * 1e6)
print cgd
alter @vd[acmag]=0
alter @vs[acmag]=1
ac lin 1 1meg 1meg
let cgs = imag(i(vg)) / (2 * pi * 1e6)
print cgs

* Drain noise at 1 and 10 Hz, for the flicker slope, and where thermal noise dominates
noise v(sense) vg lin 1 1 1
let noise_low = onoise_spectrum^2
print noise_low
noise v(sense) vg lin 1 10 10
let noise_decade = onoise_spectrum^2
print noise_decade
noise v(sense) vg lin 1 {noise_frequency} {noise_frequency}
let noise_high = onoise_spectrum^2
print noise_high
.endc
.end
