nmir14_x1: ratio error and gate-referred mismatch of the cascoded N mirror 1:4 (ml units)
* Input 125 nA, 500 nA out: every N device must carry at least 20 times its V_GS = 0 current at
* ff_85, which is 5.4 nA in an ml unit, so the one input unit needs at least 108 nA. Each unit
* carries 125 nA, as in nmir14_x2. Output held at vdd/2: the OTA's mirror outputs sit near
* mid-rail, with equal room to either rail.
* Figures:
*   ratio_err_pct = 100*(I_out/(4*I_in) - 1), output at vdd/2
*   eref_mv       = ln(I_out/(4*I_in))/(gm/I), the error referred to the lower devices' gate
*                   (inner node a); gm/I of the lower input diode from a +-5 % step of I_in,
*                   in the same run
*   err_vdseq_pct = ratio error of a second copy whose output is held at its own input's
*                   voltage (information: what is left without the drain-voltage difference)
* The cascodes hold each lower device at the input's drain voltage, so the lower devices set
* the ratio and its mismatch; the hand value counts them alone.
* Hand calculation of sigma(eref): the kit draws delvto for each device with
* sigma = 3.9 mV*um/sqrt(WL); a unit is 80 um2; input 1 unit (80 um2), output 4 (320 um2):
*   sigma = 3.9*sqrt(1/80 + 1/320) = 0.488 mV
* that is A_VT*sqrt((1/A_in + 1/A_out)/2) with the pair's A_VT = sqrt(2)*3.9 = 5.52 mV*um.
* The current-factor term (factuo, 0.5 %*um/sqrt(WL) a device) is 0.063 % of current,
* about 0.03 mV at the gate: under 1 % of sigma in quadrature.
.options reltol=1e-5
* The sweep runs a step past the last point measured, which rounding can leave just short
* of the value named in its measure.
.dc Iin 118.75n 137.5n 6.25n
Vdd vdd 0 {vdd}
Iin vdd in DC 125n
Vo out 0 {vdd/2}
Xdut in out 0 nmir14_x1
Iin2 vdd in2 DC 125n
E2 x2 0 in2 0 1
Vo2 x2 out2 0
Xdut2 in2 out2 0 nmir14_x1
.meas dc vg_lo find v(xdut.a) at=118.75n
.meas dc vg_hi find v(xdut.a) at=131.25n
.meas dc iout find i(vo) at=125n
.meas dc iout2 find i(vo2) at=125n
.meas dc gm_over_i param='ln(131.25/118.75)/(vg_hi-vg_lo)'
.meas dc ratio_err_pct param='100*(-iout/(4*125n)-1)'
.meas dc err_vdseq_pct param='100*(iout2/(4*125n)-1)'
.meas dc eref_mv param='1000*ln(-iout/(4*125n))/gm_over_i'
.end
