* A device of several fingers at one bias: drain current and total gate capacitances
.lib cornerMOShv.lib mos_{process}
.temp {temp}

Vg g 0 {vg}
Vd d 0 {vd}
Vb b 0 {vb}
XM1 d g 0 b {device} w={width}u l={length}u ng={fingers}

.control
option numdgt=10
save all @n.xm1.n{device}[cgg] @n.xm1.n{device}[cgs] @n.xm1.n{device}[cgd]
save @n.xm1.n{device}[cgsol] @n.xm1.n{device}[cgdol] @n.xm1.n{device}[lp_cgbov]
op

* PSP's cgg, cgs and cgd are intrinsic, so the overlaps are added
let drain = -{sign} * i(vd)
let cgsol = @n.xm1.n{device}[cgsol]
let cgdol = @n.xm1.n{device}[cgdol]
let cgbov = @n.xm1.n{device}[lp_cgbov]
let cgg = @n.xm1.n{device}[cgg] + cgsol + cgdol + cgbov
let cgs = @n.xm1.n{device}[cgs] + cgsol
let cgd = @n.xm1.n{device}[cgd] + cgdol
print drain cgg cgs cgd
.endc
.end
