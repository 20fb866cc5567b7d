study_weakinv_gm: gm of the ppair_x2 pair and of one P wi unit, against weakinv.tcl
* A check deck of sizing/weakinv.tcl (gm-pair, gm-weak) with ideal sources. The pair is
* ppair_x2's: 2 wi units a side, n-well at the tail, here without its tied-off dummies.
* Tail 20 nA, drains held at 0.2 V, gate gb at 0.4 V and ga = gb + vd.
* The unit is one P wi unit, diode-connected, n-well at its source, carrying 5 nA (the
* current of one pair unit at balance).
* Hand values (sizing/weakinv.tcl, n of the P wi unit from sizing/units.fixture):
*   gm_pair = I_B/(2 n UT),  gm_unit = I/(n UT)
* Figures at 0 and 85 C, from an AC point at 1 Hz:
*   gm_pair_ns  d(I(db) - I(da))/d(vd): positive, because a P device's current falls as
*               its gate rises
*   gm_unit_ns  the diode's admittance, gm + gds (gds of a 5 um device is under 1 % of gm
*               at V_SD = V_SG)
.lib cornerMOSlv.lib mos_tt

* ppair_x2 pair
Vdd vdd 0 1.2
It vdd s DC 20n
Vgb gb 0 0.4
Vd ga gb DC 0 AC 1
Vda da 0 0.2
Vdb db 0 0.2
XPA0 da ga s s sg13_lv_pmos w=16u l=5u ng=1 m=1
XPB0 db gb s s sg13_lv_pmos w=16u l=5u ng=1 m=1
XPB1 db gb s s sg13_lv_pmos w=16u l=5u ng=1 m=1
XPA1 da ga s s sg13_lv_pmos w=16u l=5u ng=1 m=1

* one diode-connected unit
Vsu su 0 1.2
Iu u 0 DC 5n AC 1
XPunit u u su su sg13_lv_pmos w=16u l=5u ng=1 m=1

.control
set num_threads = 1
foreach celsius 0 85
  option temp = $celsius
  ac lin 1 1 1
  let gm_pair_ns = 1e9*real(i(Vdb) - i(Vda))
  let gm_unit_ns = 1e9*real(-1/v(u))
  echo "gm $celsius C: gm_pair_ns $&gm_pair_ns gm_unit_ns $&gm_unit_ns"
end
.endc
.end
