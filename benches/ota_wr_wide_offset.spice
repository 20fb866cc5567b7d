ota_wr_wide_offset: input offset of ota_wr_wide
* I_B = ibias (20 nA unless a row sets it), I_S = max(I_B, 10 nA), inputs centred on vref = 0.4 V,
* output held at 0.4 V. Figure vos_w_mv: the differential input vd = inp - inn at which the output
* current is zero, from a DC sweep of +-80 mV in 0.1 mV steps (linear interpolation).
* Hand calculation of sigma(vos) at I_B = I_S = 20 nA, tt_0: every error of ota_wr_s1 (1.498 mV
* referred to the gate of its pair, whose side has gm = 290 nS: benches/ota_wr_offset.spice)
* moves the same branch currents here, but the input undoes them through the wells, whose gm is
* the cell's 55.1 nS (ota_wr_wide_gm at tt_0, 20 nA), so
*   sigma = 1.498 mV * 290/55.1 = 7.88 mV
* The pair's own threshold errors act at its gates and count the same way.
.param ibias = 20n
.param isink = {max(ibias, 10n)}
.dc Vd -80m 80m 0.1m
Vdd vdd 0 {vdd}
Vcm cm 0 0.4
Vd vd 0 0

* ota_wr_wide
Ep1 inp1 cm vd 0 0.5
En1 inn1 cm vd 0 -0.5
Ib1 vdd ib1 {ibias}
Is1 vdd ibn1 {isink}
Vo1 out1 0 0.4
X1 inp1 inn1 out1 ib1 ibn1 vdd 0 ota_wr_wide

.meas dc vos_w when i(vo1)=0
.meas dc vos_w_mv param='1000*vos_w'
.end
