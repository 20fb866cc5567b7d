caparray_14: capacitance of the 1:4 sample array's two capacitors and their ratio error
* Each capacitor is measured from its top plate, the node that the gain stage's ratio is seen
* from: its bottom plate is driven with 1 V AC at 10 kHz and a phase of -90 deg, every other
* port is at AC ground, and the top plate's current into a 0 V source is then real, 2 pi f C.
* One copy of the array for each capacitor.
* Figures:
*   ca_ff          capacitor a (2 units), top plate to bottom plate
*   cb_ff          capacitor b (8 units)
*   ratio_err_pct  100*(cb/(4*ca) - 1), against the unit counts' ratio
* Hand calculation from the kit's cap_cmim model (1.5 fF/um2 of area, 40 aF/um of edge):
*   one 10 x 10 um unit = 1.5*100 + 0.04*40 = 151.6 fF
*   ca = 2*151.6 = 303.2 fF, cb = 8*151.6 = 1212.8 fF, ratio 4
* The model's temperature terms scale both capacitors alike, so the ratio does not move
* with the corner; what moves it is the wiring's share of each unit, from the extraction.
.ac lin 3 9k 11k

* capacitor a
Va a1 0 DC 0 AC 1 -90
Vb1 b1 0 0
Vt1 top1 0 0
X1 top1 a1 b1 0 caparray_14

* capacitor b
Va2 a2 0 0
Vb b2 0 DC 0 AC 1 -90
Vt2 top2 0 0
X2 top2 a2 b2 0 caparray_14

.meas ac ia find i(vt1) at=10k
.meas ac ib find i(vt2) at=10k
.meas ac ca_ff param='1e15*ia/(2*3.14159265358979*10k)'
.meas ac cb_ff param='1e15*ib/(2*3.14159265358979*10k)'
.meas ac ratio_err_pct param='100*(cb_ff/(4*ca_ff) - 1)'
.end
