* photorec: N-MOS source-connected log receptor with its gate bias, inside an n-well guard ring
*
* The log element ML has its drain at vdd, its source at ph (the photodiode's cathode) and its
* gate at ib, and it carries the photocurrent, so vph falls by UT ln 10 a decade in weak
* inversion. Its gate sits one V_SG of the P diode PD below vdd, so that V_DS = V_SG(PD) +
* V_GS(ML) stays above 4 UT at 10 nA and ff_85, where V_GS(ML) is slightly negative.
* ib is the gate node. The bias block draws I_b = 10 nA out of it through an nl output of its
* N mirror, and that current flows through PD. PD alone would leave ib at 3 MOhm, and a light
* step would pull it down through ML's gate capacitance, so the two P wi units C1 and C2, gate
* at ib and channel, source, drain and well at vdd, hold it.
* The guard ring is an n-well ring at vdd and adds no device.
* Every device is one unit of the library, listed row by row as the tilers place them, dummies
* included (tied off, one at each end of every row).

.subckt photorec_ntap ph ib vdd vss
* log element, N lg
XLD0 vss vss vss vss sg13_lv_nmos w=20u l=1u ng=1 m=1
XML vdd ib ph vss sg13_lv_nmos w=20u l=1u ng=1 m=1
XLD1 vss vss vss vss sg13_lv_nmos w=20u l=1u ng=1 m=1

* gate bias diode, P cp
XBD0 vdd vdd vdd vdd sg13_lv_pmos w=1u l=5u ng=1 m=1
XPD ib ib vdd vdd sg13_lv_pmos w=1u l=5u ng=1 m=1
XBD1 vdd vdd vdd vdd sg13_lv_pmos w=1u l=5u ng=1 m=1

* gate capacitors, P wi
XCD0 vdd vdd vdd vdd sg13_lv_pmos w=16u l=5u ng=1 m=1
XC1 vdd ib vdd vdd sg13_lv_pmos w=16u l=5u ng=1 m=1
XC2 vdd ib vdd vdd sg13_lv_pmos w=16u l=5u ng=1 m=1
XCD1 vdd vdd vdd vdd sg13_lv_pmos w=16u l=5u ng=1 m=1
.ends photorec_ntap
