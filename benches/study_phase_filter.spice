* Phase filter of ideal transconductors against sizing/phase.tcl

* Gm1 of 100 nS and C_pf of 20 cap_cmim units (20 x 151.6 fF) put the knee f0 at 5.249 kHz.
.param gm1 = 100n
.param cpf = 3.032p
.param ratio = 0.05
.param asymmetry = 1
.param parasitic = 0
.csparam f0 = {gm1/(2*3.141592653589793*cpf)}

* splitter
Vn vn 0 dc 0 ac 1
Evp vp 0 vn 0 {-asymmetry}

* phase filter
G1 0 pf_out vp pf_out {gm1}
G2 0 hp vn hp {gm1/ratio}
Cpf hp pf_out {cpf}
Cp pf_out 0 {parasitic*cpf}

.control
* cases: Gm1/Gm2, vp's gain over vn's, C_p/C_pf, top of the searched band in f/f0
* ngspice keeps six digits of a number in a list, so none is given more.
set ratios = ( 0.05 0.036 0.036 0.036 0.05 0.05 1e-4 )
set asymmetries = ( 1 1 0.891251 1.12202 1 1 1 )
set parasitics = ( 0 0 0 0 0.1 0.1 0.1 )
set tops = ( 1000 1000 1000 1000 0.2 1000 1000 )
let case = 1
while case <= $#ratios
  set c = "$&case"
  alterparam ratio = $ratios[$c]
  alterparam asymmetry = $asymmetries[$c]
  alterparam parasitic = $parasitics[$c]
  reset

  * sweep three decades either side of the knee, on phase.tcl's grid
  let fstart = f0/1000
  let fstop = f0*1000
  ac dec 100 $&fstart $&fstop

  * deviation from -2 atan(f/f0)
  let x = real(frequency)/f0
  let t = v(pf_out)/v(vp)
  let deviation = (cph(t) + 2*atan(x))*180/pi

  * largest deviation up to the top, the first one on a tie
  let top = $tops[$c]*1.000001
  let k = 0
  let at = 0
  while k < length(x)
    if x[k] <= top
      if abs(deviation[k]) > abs(deviation[at])
        let at = k
      end
    end
    let k = k + 1
  end

  * gain above the knee, at the top of the sweep
  let last = length(x) - 1
  let alpha = real(t[last])
  let gain = db(t[last])

  let worst = deviation[at]
  let where = x[at]
  echo "case $c: ratio $ratios[$c] asymmetry $asymmetries[$c] parasitic $parasitics[$c] top $tops[$c]"
  echo "deviation_deg = $&worst"
  echo "at_f_over_f0 = $&where"
  echo "alpha = $&alpha"
  echo "gain_db = $&gain"
  let case = case + 1
end
.endc

.end
