Ideal CSA around a real M1: output noise and peak behind a CR-RC of 1 us
.lib cornerMOShv.lib mos_{process}
.temp {temp}

* Detector, feedback and M1 with its drain held
Cdet in 0 {cdet}
Cf out in {cf}
Rf out in {rf} noisy=0
XM1 d in 0 0 sg13_hv_nmos w={width}u l={length}u ng={fingers}
Vd d 0 {vds}

* Drain current less the bias into 1 kohm, then a gain of 1e6 that inverts, so the loop sets M1's current at DC
Fsense 0 sum Vd -1
Ibias sum 0 {current}
Rsum sum 0 1k noisy=0
Eamp out 0 0 sum 1e6

* Csum gives the loop one dominant pole and a bandwidth of about 200 MHz. With a flat gain of 1e9 V/A
* around M1 the transient runs away.
Csum sum 0 130n

* Unit-gain CR-RC of 1 us that inverts once more, so shout peaks positive
Ecr cr_in 0 out 0 1
Ccr cr_in cr 1p
Rcr cr 0 1meg noisy=0
Erc rc_in 0 0 cr 1
Rrc rc_in rc 1meg noisy=0
Crc rc 0 1p
Eshout shout 0 rc 0 1

* 1 fC in 1 ns
Iin 0 in dc 0 ac 1 pulse(0 1u 10n 0.1n 0.1n 0.9n 1)

* Start the gate near its bias. Without this the loop at ff_cold balances with the gate at kilovolts,
* where PSP's current falls again.
.nodeset v(in)=0.6 v(out)=0.6

.control
* At the default reltol the operating point leaves gm 0.3% off and the transient starts out of balance
option numdgt=10 reltol=1e-6
save all @n.xm1.nsg13_hv_nmos[cgg] @n.xm1.nsg13_hv_nmos[cgsol] @n.xm1.nsg13_hv_nmos[cgdol]
save @n.xm1.nsg13_hv_nmos[lp_cgbov] @n.xm1.nsg13_hv_nmos[gm]

* Operating point that the loop settles
op
let m1_drain = -i(vd)
let m1_vgs = v(in)
let m1_vds = v(d)
let m1_gm = @n.xm1.nsg13_hv_nmos[gm]
let m1_cgg = @n.xm1.nsg13_hv_nmos[cgg] + @n.xm1.nsg13_hv_nmos[cgsol]
let m1_cgg = m1_cgg + @n.xm1.nsg13_hv_nmos[cgdol] + @n.xm1.nsg13_hv_nmos[lp_cgbov]
print m1_drain m1_vgs m1_vds m1_gm m1_cgg

* M1 is the only noisy element
noise v(shout) Iin dec 100 1 1e8
echo "noise_v = $&onoise_total"

tran 1n 6u 0 2n
meas tran peak max v(shout)
echo "peak_v = $&peak"
.endc
.end
