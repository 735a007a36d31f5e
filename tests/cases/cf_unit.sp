One Cf unit of csa_feedback, 3.94 um square cap_cmim, in ac
.lib cornerCAP.lib cap_typ
X1 top 0 cap_cmim w=3.94u l=3.94u
V1 top 0 dc 0 ac 1
.control
ac lin 1 1meg 1meg
let farad = abs(i(V1)) / (2 * pi * 1e6)
echo "farad = $&farad"
.endc
.end
