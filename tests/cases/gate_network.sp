* M1 alone: white noise at the gate beyond the channel noise sid
.lib cornerMOShv.lib mos_{process}
.temp {temp}

Vg g 0 dc 0.6 ac 1
Vd d 0 {drain}
XM1 d g 0 0 sg13_hv_nmos w={width}u l={length}u ng={fingers}

* Drain current as a voltage, for the noise output
Hsense sense 0 Vd 1

.control
option numdgt=10 reltol=1e-6

* Gate set for the drain current by bisection
let low = 0.2
let high = 1.5
let step = 0
while step < 40
  let middle = (low + high) / 2
  alter vg dc = middle
  op
  if -i(vd) > {current}
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end
op
let drain = -i(vd)
let gm = @n.xm1.nsg13_hv_nmos[gm]
let sid = @n.xm1.nsg13_hv_nmos[sid]
let sfl = @n.xm1.nsg13_hv_nmos[sfl]
print drain gm sid sfl

* Two points, so that ngspice also writes the integrated plot that setplot steps over
noise v(sense) vg lin 2 {frequency} {frequency_next}
setplot previous
let density = inoise_spectrum[0]^2
print density
.endc
.end
