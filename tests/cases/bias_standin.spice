* Behavioural stand-in for bias, set by global parameters that the test's header gives:
*   ib = i0 (1 + sa dv + sb dv^2) s, dv = vdd - 1.2, and ibn = rb i0 s, io = i0 s
*   s = (1 - ov) (1 - w) + ov (1 + 2 w - 3 w^2), w = 1 - v(x) = exp(-t/tau) from 0 V, 0 at DC
*   iph: iph drawn to vss; isup from vdd to vss; z = vdd - vsgz
* x and y charge from 1 V through tau and tau/2, so that w^2 = 1 - v(y).
.subckt bias ib ibn io iph vdd vss
V1 one vss 1
Rx one x {tau/1p}
Cx x vss 1p
Ry one y {tau/2p}
Cy y vss 1p
Bib vdd ib I = {i0}*(1 + {sa}*(v(vdd) - 1.2) + {sb}*(v(vdd) - 1.2)^2)*((1 - {ov})*v(x) + {ov}*(1 + 2*(1 - v(x)) - 3*(1 - v(y))))
Bibn vdd ibn I = {rb}*{i0}*((1 - {ov})*v(x) + {ov}*(1 + 2*(1 - v(x)) - 3*(1 - v(y))))
Bio vdd io I = {i0}*((1 - {ov})*v(x) + {ov}*(1 + 2*(1 - v(x)) - 3*(1 - v(y))))
Biph iph vss I = {iph}
Bsup vdd vss I = {isup}
Vz vdd z {vsgz}
Rr r vss 1g
Rgd gd vss 1g
Rxa xa vss 1g
Ryb yb vss 1g
Rgc gc vss 1g
.ends bias
