ppair_x4: input offset of the P pair, 4 wi units a side (320 um2 a side, two rows)
* Tail 50 nA from an ideal source into s: the OTA's tail in the receiver's nA-level bias
* (supply row: 3 uA in all), 25 nA a side, so the pair runs in weak inversion as the OTA's
* will. Drains held at 0.2 V, about the fold node of the folded OTA, whose sinks' drains sit
* near 6 UT (0.14 to 0.2 V), so the pair sees the drain voltage of its load.
* Gate gb at 0.5 V; body (n-well, dummies) tied to s, as in its own well.
* Figure: vos_mv, the differential gate voltage v(ga) - v(gb) at which I(da) = I(db), from a
* DC sweep of +-10 mV in 50 uV steps (linear interpolation between points).
* Hand calculation of sigma(vos): the kit draws delvto for each device with
* sigma = 2.2 mV*um/sqrt(WL); each side is 4 units, 320 um2:
*   sigma = sqrt(2)*2.2/sqrt(320) = 0.174 mV  (A_VT of a pair = sqrt(2)*2.2 = 3.11 mV*um)
* The current-factor term (factuo, 0.33 %*um/sqrt(WL) a device) is 0.026 % of current,
* about 0.01 mV at the gate (gm/I near 30 /V): under 1 % of sigma in quadrature.
.options reltol=1e-5
.dc Vid -10m 10m 0.05m
Vdd vdd 0 {vdd}
It vdd s DC 50n
Vcm gb 0 0.5
Vid ga gb 0
Vda da 0 0.2
Vdb db 0 0.2
Xdut ga gb da db s s ppair_x4
.meas dc vos when i(vda)=i(vdb)
.meas dc vos_mv param='1000*vos'
.end
