* study_nmos_early.spice -- Early voltage of sg13_lv_nmos ml units in weak inversion
*
* One ml unit (4/20 um) and four in series (4/80 um overall), drains at 0.3 V and 0.31 V,
* gates swept from -0.05 to 0.25 V, at tt, 0 and 85 C. Printed for each point: the current
* and V_E = I/gds of each, gds from the 10 mV step of the drain. The intrinsic gain of a
* device is V_E/(n UT).
.lib cornerMOSlv.lib mos_tt

Vd d 0 0.3
Vd4 d4 0 0.3
Vg g 0 0
X1 d g 0 0 sg13_lv_nmos w=4u l=20u ng=1 m=1
Xa d4 g s1 0 sg13_lv_nmos w=4u l=20u ng=1 m=1
Xb s1 g s2 0 sg13_lv_nmos w=4u l=20u ng=1 m=1
Xc s2 g s3 0 sg13_lv_nmos w=4u l=20u ng=1 m=1
Xe s3 g 0 0 sg13_lv_nmos w=4u l=20u ng=1 m=1

.control
set num_threads = 1
foreach t 0 85
  option temp = $t
  foreach vg -0.05 0 0.05 0.1 0.15 0.2 0.25
    * operating point
    alter vg dc = $vg
    alter vd dc = 0.3
    alter vd4 dc = 0.3
    op
    let one = -i(vd)
    let four = -i(vd4)

    * drain step
    alter vd dc = 0.31
    alter vd4 dc = 0.31
    op
    let ve_one = op1.one*0.01/(-i(vd) - op1.one)
    let ve_four = op1.four*0.01/(-i(vd4) - op1.four)
    echo "early $t C vg=$vg: one $&op1.one A ve $&ve_one V, four $&op1.four A ve $&ve_four V"
    destroy all
  end
end
.endc
.end
