bias_mc: mismatch of one output branch of bias
* The two single-unit P outputs ib and ibn are held at the same 0.6 V, so that their ratio carries
* only the mismatch of two ml units on the gate x. Each of them differs from the diode PA as they
* differ from each other, so sigma(I_ib/I_ibn - 1) is the sigma of one output branch against
* the current it copies.
* Hand calculation at tt_0, I_ref = 8.45 nA (bias_dc on the extracted cell), from the kit's
* mismatch of each device: delvto of 2.2 mV um over sqrt(WL), factuo of 0.33 % um over sqrt(WL)
* and a width error of 4 nm, each taken sqrt(2) times for the two devices.
*   threshold, ml 80 um2:  2.2*sqrt(2/80) = 0.348 mV, times gm/I = 30.27 /V           1.053 %
*     (gm/I of a P ml unit at 8.45 nA, tt_0: tclsh sizing/size.tcl gm-over-i tt_0 p ml 8.45n,
*      n = 1.206 and IC = 0.191)
*   width:                 sqrt(2)*4 nm/4 um                                         0.141 %
*   current factor:        sqrt(2)*0.33/sqrt(80)                                     0.052 %
*   sigma = sqrt(1.053^2 + 0.141^2 + 0.052^2)                                        1.063 %
* The reference current itself moves from sample to sample with the mismatch of the core (the
* nl mirror above all), and that moves both outputs alike; iref_na shows it.
* Figures:
*   branch_pct      100 (I_ib/I_ibn - 1)
*   iref_na         the ib output

Vdd vdd 0 {vdd}
Vib ib 0 0.6
Vibn ibn 0 0.6
Vio io 0 0.3
Viph iph 0 0.9
X1 ib ibn io iph vdd 0 bias

.control
set num_threads = 1
op
let iref_na = 1e9*i(vib)
let branch_pct = 100*(i(vib)/i(vibn) - 1)
echo "iref_na = $&iref_na"
echo "branch_pct = $&branch_pct"
.endc
.end
