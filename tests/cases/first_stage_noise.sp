* Input stage of the CSA: noise at v2 referred to the gate of M1
.lib cornerMOShv.lib mos_{process}
.temp {temp}

* M1 with its diode load M2, the mirror M3 and the load M5 at v2
Vdd vdd 0 {vdd}
Vg g 0 dc 0.6 ac 1
XM1 d1 g 0 0 sg13_hv_nmos w={m1_width}u l={m1_length}u ng={m1_fingers}
XM2 d1 d1 vdd vdd sg13_hv_pmos w={m2_width}u l={m2_length}u ng={m2_fingers}
XM3 d3 d1 vdd vdd sg13_hv_pmos w={m3_width}u l={m2_length}u ng={m3_fingers}
XM5 d5 g5 0 0 sg13_hv_nmos w={m5_width}u l={m5_length}u ng={m5_fingers}
V3 d3 0 {m3_drain}
V5 d5 0 {m5_drain}
V5g g5 0 {m5_gate}

* Current into v2 as a voltage, through noiseless elements
F3 0 sum V3 1
F5 0 sum V5 1
Rsum sum 0 1 noisy=0

.control
option numdgt=10 reltol=1e-6

* Gate of M1 set for its drain current by bisection
let low = 0.2
let high = 1.5
let step = 0
while step < 40
  let middle = (low + high) / 2
  alter vg dc = middle
  op
  if -i(vdd) - i(v3) > {m1_current}
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end
op
let m1_drain = -i(vdd) - i(v3)
let d1 = v(d1)
let m3_drain_current = i(v3)
let m5_drain_current = -i(v5)
print m1_drain d1 m3_drain_current m5_drain_current

* Input-referred density at 1 kHz to 1 MHz
noise v(sum) vg dec 1 1e3 1e6
setplot previous
let density_1k = inoise_spectrum[0]^2
let density_10k = inoise_spectrum[1]^2
let density_100k = inoise_spectrum[2]^2
let density_1meg = inoise_spectrum[3]^2
print density_1k density_10k density_100k density_1meg
.endc
.end
