ota_wr_offset: input offset of ota_wr_s1 and ota_wr_s2
* I_B = ibias (20 nA unless a row sets it), inputs centred on vref = 0.4 V, outputs held at 0.4 V. Figures vos_s1_mv and
* vos_s2_mv: the differential input vd = inp - inn at which the output current is zero, from a
* DC sweep of +-20 mV in 50 uV steps (linear interpolation between points).
* Hand calculation of sigma(vos), from the kit's delvto of each device (2.2 mV*um P, 3.9 mV*um N,
* one device's sigma) and 160 um2 a side for the pair, each N mirror's lower devices and the P
* output mirror's lower devices; mirror errors referred to the input with n_N taken equal to n_P:
*   s1: sqrt(0.246^2 + 2*0.436^2 + 0.246^2) = 0.708 mV  (pair 2.2*sqrt(2/160), N 3.9*sqrt(2/160))
*   s2: sqrt(0.246^2 + (n*0.246)^2 + D^2*(2*0.436^2 + 0.246^2)) = 1.52 mV, n = 1.21, D = 1 + n
* In ota_wr_s2 a mirror's current error is referred through the degenerated gm, so it weighs D
* times more; a diode's threshold moves its input device's source, worth n times at the gate.
.param ibias = 20n
.dc Vd -20m 20m 0.05m
Vdd vdd 0 {vdd}
Vcm cm 0 0.4
Vd vd 0 0

* ota_wr_s1
Ep1 inp1 cm vd 0 0.5
En1 inn1 cm vd 0 -0.5
Ib1 ib1 0 {ibias/2}
Vo1 out1 0 0.4
X1 inp1 inn1 out1 ib1 vdd 0 ota_wr_s1

* ota_wr_s2
Ep2 inp2 cm vd 0 0.5
En2 inn2 cm vd 0 -0.5
Ib2 ib2 0 {ibias/2}
Vo2 out2 0 0.4
X2 inp2 inn2 out2 ib2 vdd 0 ota_wr_s2

.meas dc vos_s1 when i(vo1)=0
.meas dc vos_s2 when i(vo2)=0
.meas dc vos_s1_mv param='1000*vos_s1'
.meas dc vos_s2_mv param='1000*vos_s2'
.end
