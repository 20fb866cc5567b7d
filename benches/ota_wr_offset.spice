ota_wr_offset: input offset of ota_wr_s1
* I_B = ibias (20 nA unless a row sets it), I_S = max(I_B, 10 nA), inputs centred on vref = 0.4 V,
* output held at 0.4 V. Figure vos_s1_mv: the differential input vd = inp - inn at which the output
* current is zero, from a DC sweep of +-20 mV in 50 uV steps (linear interpolation).
* Hand calculation of sigma(vos) at I_B = I_S = 20 nA, tt_0, from the kit's mismatch of each
* device: delvto of 2.2 mV um P and 3.9 mV um N over sqrt(WL), factuo of 0.33 % um P and 0.5 % um N
* over sqrt(WL), and a width error of 4 nm whatever the size. Every matched pair is one unit a side.
* A device's threshold error dV moves its branch current by gm_dev dV, which the input undoes with
* gm_dev/gm_pair of it; a current error dI is undone by dI/gm_pair. The gm come from the
* schematic's op point at tt_0, 20 nA (pair 290 nS at 10 nA, sinks 313 nS at 19.6 nA, P mirror
* 279 nS at 9.6 nA).
*   pair, P ml 80 um2:       2.2*sqrt(2/80)                                    = 0.348 mV
*   sinks' threshold, nl:    3.9*sqrt(2/25) = 1.103 mV, times 313/290           = 1.191 mV
*   sinks' width, nl:        sqrt(2)*4 nm/0.5 um = 1.13 % of 19.6 nA, over 290 nS = 0.765 mV
*   sinks' factuo, nl:       sqrt(2)*0.5/5 = 0.141 % of 19.6 nA, over 290 nS    = 0.095 mV
*   P mirror, ml 80 um2:     0.348 mV, times 279/290                            = 0.335 mV
*   sigma = sqrt(0.348^2 + 1.191^2 + 0.765^2 + 0.095^2 + 0.335^2)               = 1.498 mV
* The width error weighs 0.1 % of current in an ml unit and is left out there, as are the
* cascodes' errors, which their gain divides. The sinks dominate: they carry I_S, twice the
* current of a pair side, their 0.5 um width makes the kit's 4 nm a large fraction, and in
* moderate inversion the nl unit's gm/I (16 /V) is still over half the pair's (29 /V).
.param ibias = 20n
.param isink = {max(ibias, 10n)}
.dc Vd -20m 20m 0.05m
Vdd vdd 0 {vdd}
Vcm cm 0 0.4
Vd vd 0 0

* ota_wr_s1
Ep1 inp1 cm vd 0 0.5
En1 inn1 cm vd 0 -0.5
Ib1 vdd ib1 {ibias}
Is1 vdd ibn1 {isink}
Vo1 out1 0 0.4
X1 inp1 inn1 out1 ib1 ibn1 vdd 0 ota_wr_s1

.meas dc vos_s1 when i(vo1)=0
.meas dc vos_s1_mv param='1000*vos_s1'
.end
