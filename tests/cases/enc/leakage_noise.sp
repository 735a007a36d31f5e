Detector leakage of 100 pA at the ideal CSA, shot noise at 85 degC and -40 degC

* The default GMIN of 1 pS would add 1.5 pA beside the diode, so it is cut to 1 fS
.option gmin=1e-15

* EG = 0 and XTI = 0 hold IS at 100 pA at every temperature
Vbias bias 0 -1.5
Dleak bias leak detector
Vleak leak in 0
.model detector d is=100p eg=0 xti=0

* The same diode with ngspice's default EG and XTI, on a bias of its own
Dplain bias plain_leak plain
Vplain plain_leak 0 0
.model plain d is=100p

* The CSA of csa_noise.sp with Rn and Rf noiseless and tau_f of 100 us
Cdet in 0 10p
Rn in gate 40 noisy=0
Eamp out 0 0 gate 1e6
Cf out in 1p
Rf out in 100meg noisy=0
Ecr cr_in 0 out 0 1
Ccr cr_in cr 1p
Rcr cr 0 1meg noisy=0
Erc rc_in 0 0 cr 1
Rrc rc_in rc 1meg noisy=0
Crc rc 0 1p
Eshout shout 0 rc 0 1

* 1 fC in 1 ns
Iq 0 in dc 0 ac 1 pulse(0 1u 10n 0.1n 0.1n 0.9n 1)

.control
option temp=85
op
let hot_leak = -i(Vleak)
let hot_plain_leak = -i(Vplain)
echo "hot_leak_a = $&hot_leak"
echo "hot_plain_leak_a = $&hot_plain_leak"
noise v(shout) Iq dec 100 1 1e8
echo "hot_noise_v = $&onoise_total"
setplot previous
let hot_frequency = frequency[500]
echo "hot_density_hz = $&hot_frequency"
let hot_density = inoise_spectrum[500]^2
echo "hot_density_a2 = $&hot_density"
tran 1n 6u 0 2n
meas tran hot_peak max v(shout)
echo "hot_peak_v = $&hot_peak"

option temp=-40
op
let cold_leak = -i(Vleak)
let cold_plain_leak = -i(Vplain)
echo "cold_leak_a = $&cold_leak"
echo "cold_plain_leak_a = $&cold_plain_leak"
noise v(shout) Iq dec 100 1 1e8
echo "cold_noise_v = $&onoise_total"
setplot previous
let cold_frequency = frequency[500]
echo "cold_density_hz = $&cold_frequency"
let cold_density = inoise_spectrum[500]^2
echo "cold_density_a2 = $&cold_density"
tran 1n 6u 0 2n
meas tran cold_peak max v(shout)
echo "cold_peak_v = $&cold_peak"
.endc
.end
