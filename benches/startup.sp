* Start-up of the channel after a 10 us supply ramp, judged against its conducting operating point
.param cdet=1p ileak=100p

Vsupply vdd 0 dc {vdd} pwl(0 0 10u {vdd})
Vground vss 0 0
Xdut vdd vss in out fb shout tp0 tp1 csa
Vfeedback out fb 0

Cdet in vss {cdet}
Vdetector in cathode 0
Ddetector vss cathode detector
.model detector d is={ileak} eg=0 xti=0

* Trim code 1 and the load at shout
Vtrim0 tp0 vss {vdd}
Vtrim1 tp1 vss 0
Cload shout vss 100f


.options reltol=1e-4 abstol=1e-14 chgtol=1e-18
* Newton's first guess for in and out, and room for it to converge. Without them the .op can fall back
* to a pseudo-transient that stops with out at vdd, where Mf's slow discharge looks settled.
.nodeset v(in)=0.57 v(out)=0.57
.options itl1=500

.control
* The conducting operating point, with the supply at its final value
op
let level = v(out)
let supply = -i(vsupply)
let ileak_a = i(vdetector)
print ileak_a

* Ramp from 0 V with no initial conditions
tran 0.5u 3m
let error = abs(v(out) - op1.level)
let outside = error gt 5m
let settle_ms = vecmax(time * outside) * 1e3
let final = -i(vsupply)[length(time) - 1]
let mismatch = abs(final / op1.supply - 1)
let level_v = op1.level
let supply_ua = op1.supply * 1e6
let final_ua = final * 1e6
print level_v supply_ua final_ua
if mismatch lt 0.05
  if error[length(time) - 1] lt 5m
    print settle_ms
  else
    echo "startup: out is still outside 5 mV of its operating level at the end"
  end
else
  echo "startup: the final supply current differs from the operating point's by more than 5%"
end
.endc
.end
