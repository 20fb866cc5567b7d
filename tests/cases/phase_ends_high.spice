* allpass at the knee, then a highpass at 0.005 f0 and a lowpass at 100 f0
.param gm1 = 100n
.param cpf = 3.032p
.param ratio = 0.05
.param asymmetry = 1
.param parasitic = 0
.csparam f0 = {gm1/(2*3.141592653589793*cpf)}

Vp vp 0 dc 0 ac 1

* allpass: 2 lowpass(vp) - vp
Ra vp a {1/gm1}
Ca a 0 {cpf}
E1 ap m a 0 2
E2 m 0 vp 0 -1

* highpass and lowpass
Ch ap h {cpf}
Rh h 0 {1/(0.005*gm1)}
Eh hb 0 h 0 1
Rl hb pf_out {1/(100*gm1)}
Cl pf_out 0 {cpf}
