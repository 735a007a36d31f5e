* Ideal stand-in for the channel, for the tests of the charge bench's trim search
.param tau=1u

.subckt csa vdd vss in out fb shout tp0 tp1
Vrest rest vss 0.55
Eamplifier out vss rest in 1e5
Cf fb in 200f
Rf fb in 100meg
Xshaper vdd vss out shout tp0 tp1 shaper
.ends csa

* CR with a gain of C1/C2, then RC, each of tau times 0.82 + 0.12*tp0 + 0.24*tp1
.subckt shaper vdd vss out shout tp0 tp1
Vbase vdd base 0.7
C1 out sum 1.8p
C2 sum so 1p
R2 sum r2a {0.82*tau/1p}
R2a r2a r2b {0.12*tau/1p}
R2b r2b so {0.24*tau/1p}
S2a r2a r2b vdd tp0 shorted
S2b r2b so vdd tp1 shorted
Eamplifier so vss base sum 1e6

R3 so r3a {0.82*tau/1p}
R3a r3a r3b {0.12*tau/1p}
R3b r3b rc {0.24*tau/1p}
S3a r3a r3b vdd tp0 shorted
S3b r3b rc vdd tp1 shorted
C3 rc vss 1p
Ebuffer shout vss rc vss 1
.ends shaper

* A segment is shorted while its trim input is low
.model shorted sw vt=1.5 vh=0 ron=1m roff=1e12
