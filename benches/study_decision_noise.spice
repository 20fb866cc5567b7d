study_decision_noise: rms noise at the decision point d = pf_out - lp_out, from ota_wr_s1 follower-integrators
* Stand-ins for the filters, study only. Each OTA-C node is the ota_wr_speed bench's circuit: the
* drawn ota_wr_s1 (schematic) as a follower into a 43.2 x 43.2 um cap_cmim (2.81 pF) at I_B = 5 nA,
* f0 about 5 kHz at tt_0. pf_out is one such node driven by the common input (Gm1 on C_pf; Gm2 and
* its plate are left out), lp_out is two in cascade (the lowpass). The bias currents (the tail's
* I_B at ib and the sinks' I_S = max(I_B, 10 nA) at ibn) are ideal and noiseless, so the tails' own
* noise is not counted.
* Hand value: kT/C of 2.81 pF is 36.7 uV at 0 C; a weak-inversion follower-integrator gives a few
* times kT/C in power, and three such nodes reach d.
* Figures (V rms, integrated from 1 Hz to 10 MHz):
*   noise_pf_v  pf_out alone
*   noise_lp_v  lp_out alone
*   noise_d_v   pf_out - lp_out
* sizing/fit/decision_noise.tcl sets the corner and the temperature below.
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ota_wr.spice
.temp 0
.param vdd = 1.2
.param ibias = 5n
.param isink = {max(ibias, 10n)}

Vdd vdd 0 {vdd}
Vin in 0 DC 0.4 AC 1

* Gm1 stand-in
Iib1 vdd ib1 DC {ibias}
Iibn1 vdd ibn1 DC {isink}
X1 in pf pf ib1 ibn1 vdd 0 ota_wr_s1
Xc1 pf 0 cap_cmim w=43.2u l=43.2u m=1

* lowpass, two integrators
Iib2 vdd ib2 DC {ibias}
Iibn2 vdd ibn2 DC {isink}
X2 in mid mid ib2 ibn2 vdd 0 ota_wr_s1
Xc2 mid 0 cap_cmim w=43.2u l=43.2u m=1
Iib3 vdd ib3 DC {ibias}
Iibn3 vdd ibn3 DC {isink}
X3 mid lp lp ib3 ibn3 vdd 0 ota_wr_s1
Xc3 lp 0 cap_cmim w=43.2u l=43.2u m=1

.control
set num_threads = 1

* noise of each node and of d
noise v(pf) Vin dec 20 1 10meg
setplot noise2
let noise_pf_v = onoise_total
set pf = $&noise_pf_v
noise v(lp) Vin dec 20 1 10meg
setplot noise4
let noise_lp_v = onoise_total
set lp = $&noise_lp_v
noise v(pf,lp) Vin dec 20 1 10meg
setplot noise6
let noise_d_v = onoise_total

* figures
echo "noise_pf_v = $pf"
echo "noise_lp_v = $lp"
echo "noise_d_v = $&noise_d_v"
.endc
.end
