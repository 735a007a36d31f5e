Shaper alone with ideal amplifiers: output noise of R2 and R3 at shout
.temp 27
.param tau=1u c1=1.8p c2=1p c3=2p

* The CSA output is an ideal source, so it shorts C1 for noise
.subckt shaper out shout r2_noise=1 r3_noise=1
C1 out vg {c1}
C2 vg ota {c2}
R2 vg ota {tau/c2} noisy={r2_noise}
Eota ota 0 0 vg 1e6
R3 ota shout {tau/c3} noisy={r3_noise}
C3 shout 0 {c3}
.ends

Xboth out both shaper
Xr3 out r3 shaper r2_noise=0
Xr2 out r2 shaper r3_noise=0
Vout out 0 dc 0 ac 1

.control
noise v(both) Vout dec 100 1 1e8
echo "both_noise_v = $&onoise_total"
noise v(r3) Vout dec 100 1 1e8
echo "r3_noise_v = $&onoise_total"
noise v(r2) Vout dec 100 1 1e8
echo "r2_noise_v = $&onoise_total"
.endc
.end
