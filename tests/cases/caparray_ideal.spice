* Ideal stand-ins of the capacitor array samples for the bench tests
* Each capacitor is an ideal C from the top plate to its bottom plate, off its unit count's
* value by a known amount. The couplings between the bottom plates and to vss and the top
* plate's own C to vss must not enter the measurement.
.subckt caparray_11 top a b vss
Ca top a 1000f
Cb top b 995f
Cab a b 30f
Cas a vss 12f
Cbs b vss 12f
Cts top vss 20f
.ends caparray_11

.subckt caparray_14 top a b vss
Ca top a 300f
Cb top b 1212f
Cab a b 30f
Cas a vss 10f
Cbs b vss 30f
Cts top vss 20f
.ends caparray_14
