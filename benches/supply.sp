* Supply power of the channel, and the current of each block
.param cdet=1p ileak=100p

Vsupply vdd 0 {vdd}
Vground vss 0 0
Xdut vdd vss in out fb shout tp0 tp1 csa
Vfeedback out fb 0
Cload shout vss 100f

Cdet in vss {cdet}
Vdetector in cathode 0
Ddetector vss cathode detector
.model detector d is={ileak} eg=0 xti=0

* Trim code 1, so that one input is high and one low
Vtrim0 tp0 vss {vdd}
Vtrim1 tp1 vss 0

* The channel again from its blocks, each fed through its own source from a second supply
Vblocks blocks vss {vdd}
Vbias_supply blocks bias_vdd 0
Vamp_supply blocks amp_vdd 0
Vshaper_supply blocks shaper_vdd 0
Xinput split_in split_d1 vss csa_input
Xamp amp_vdd vss split_d1 split_out split_vbc split_vcasc split_vbn split_vbp csa_amp
Xfeedback split_in split_fb split_gate split_rgate split_rdrain split_vref vss csa_feedback
Xbias bias_vdd vss split_vbn split_vbp split_vcasc split_vbc split_vref split_rdrain split_in split_gate split_rgate
+ split_vbs split_por csa_bias
Xshaper shaper_vdd vss split_out split_shout tp0 tp1 split_vbs split_por shaper
Vsplit_feedback split_out split_fb 0
Csplit_load split_shout vss 100f

Csplit_detector split_in vss {cdet}
Vsplit_detector split_in split_cathode 0
Dsplit_detector vss split_cathode detector

* Newton's first guess for in and out, and room for it to converge. Without them the .op can fall back
* to a pseudo-transient that stops with out at vdd, where Mf's slow discharge looks settled.
.nodeset v(in)=0.57 v(out)=0.57 v(split_in)=0.57 v(split_out)=0.57
.options itl1=500

* With two copies of the channel, gmin and source stepping can fail at the cold crossings on the rppd's
* internal nodes, and the transient op then settles with both amplifiers off. A 1 Tohm shunt on every node
* keeps the matrix regular; at 3.3 V it draws under 0.5 nA in all, against a supply of about 40 uA.
.options rshunt=1e12

.control
op
let ileak_a = i(vdetector)
print ileak_a

let total_ua = -i(vsupply) * 1e6
let power_uw = v(vdd) * total_ua
print power_uw total_ua

let bias_ua = i(vbias_supply) * 1e6
let amp_ua = i(vamp_supply) * 1e6
let shaper_ua = i(vshaper_supply) * 1e6
let blocks_ua = bias_ua + amp_ua + shaper_ua
print bias_ua amp_ua shaper_ua blocks_ua
.endc
.end
