Ideal CSA and CR-RC shaper: output noise and peak at tau_f of 100 us and of 1 us
.temp 27

* Amplifier of gain 1e6 with Rn at its input, then a unit-gain CR-RC of 1 us that inverts once more, so shout peaks positive
.subckt csa in shout cdet=10p cf=1p rf=100meg rn=40 rn_noise=1 rf_noise=1
Cdet in 0 {cdet}
Rn in gate {rn} noisy={rn_noise}
Eamp out 0 0 gate 1e6
Cf out in {cf}
Rf out in {rf} noisy={rf_noise}
Ecr cr_in 0 out 0 1
Ccr cr_in cr 1p
Rcr cr 0 1meg noisy=0
Erc rc_in 0 0 cr 1
Rrc rc_in rc 1meg noisy=0
Crc rc 0 1p
Eshout shout 0 rc 0 1
.ends

* One copy for each set of noisy resistors
Xslow slow_in slow csa
Xslow_series slow_series_in slow_series csa rf_noise=0
Xslow_parallel slow_parallel_in slow_parallel csa rn_noise=0
Xfast fast_in fast csa rf=1meg rn=1.4k
Xfast_series fast_series_in fast_series csa rf=1meg rn=1.4k rf_noise=0
Xfast_parallel fast_parallel_in fast_parallel csa rf=1meg rn=1.4k rn_noise=0

* 1 fC in 1 ns
Islow 0 slow_in dc 0 ac 1 pulse(0 1u 10n 0.1n 0.1n 0.9n 1)
Islow_series 0 slow_series_in dc 0 ac 1
Islow_parallel 0 slow_parallel_in dc 0 ac 1
Ifast 0 fast_in dc 0 ac 1 pulse(0 1u 10n 0.1n 0.1n 0.9n 1)
Ifast_series 0 fast_series_in dc 0 ac 1
Ifast_parallel 0 fast_parallel_in dc 0 ac 1

.control
noise v(slow) Islow dec 100 1 1e8
echo "slow_noise_v = $&onoise_total"
noise v(slow_series) Islow_series dec 100 1 1e8
echo "slow_series_noise_v = $&onoise_total"
noise v(slow_parallel) Islow_parallel dec 100 1 1e8
echo "slow_parallel_noise_v = $&onoise_total"
noise v(fast) Ifast dec 100 1 1e8
echo "fast_noise_v = $&onoise_total"
noise v(fast_series) Ifast_series dec 100 1 1e8
echo "fast_series_noise_v = $&onoise_total"
noise v(fast_parallel) Ifast_parallel dec 100 1 1e8
echo "fast_parallel_noise_v = $&onoise_total"

tran 1n 6u 0 2n
meas tran slow_peak max v(slow)
meas tran fast_peak max v(fast)
echo "slow_peak_v = $&slow_peak"
echo "fast_peak_v = $&fast_peak"
.endc
.end
