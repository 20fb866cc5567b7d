* phase filter stand-in with a broken line
.param gm1 = 100n
.param cpf = 3.032p
.param ratio = 0.05
.param asymmetry = 1
.param parasitic = 0
.csparam f0 = {gm1/(2*3.141592653589793*cpf)}

Vp vp 0 dc 0 ac 1
G1 0 pf_out vp pf_out {gm1
Cl pf_out 0 {cpf}
