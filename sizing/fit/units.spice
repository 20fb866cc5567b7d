units: weak-inversion sweep of the nine unit devices for the n and I0 fixture
* One unit each of sg13_lv_nmos and sg13_lv_pmos, wi (16/5 um) and ml (4/20 um), the N-only nl
* (0.5/50 um), cn (8/4 um), lg (20/1 um) and vl (0.5/200 um), and the P-only cp (1/5 um) and pl (0.4/40 um), at
* |V_DS| = 0.3 V, 9.7 UT at 85 C.
* Each P unit has its n-well at its source. The gate
* is swept over |V_GS| = -0.3 to 0.6 V in 1 mV steps; sizing/fit/units.tcl sets the
* corner and the temperature below and fits the sweep.
.lib cornerMOSlv.lib mos_tt
.temp 0

* N units, sources at 0
Vgn gn 0 0
Vdnwi dnwi 0 0.3
Vdnml dnml 0 0.3
Vdnnl dnnl 0 0.3
Vdncn dncn 0 0.3
Vdnlg dnlg 0 0.3
Vdnvl dnvl 0 0.3
Xnwi dnwi gn 0 0 sg13_lv_nmos w=16u l=5u ng=1 m=1
Xnml dnml gn 0 0 sg13_lv_nmos w=4u l=20u ng=1 m=1
Xnnl dnnl gn 0 0 sg13_lv_nmos w=0.5u l=50u ng=1 m=1
Xncn dncn gn 0 0 sg13_lv_nmos w=8u l=4u ng=1 m=1
Xnlg dnlg gn 0 0 sg13_lv_nmos w=20u l=1u ng=1 m=1
Xnvl dnvl gn 0 0 sg13_lv_nmos w=0.5u l=200u ng=1 m=1

* P units, sources and wells at 1.2 V, gates V_GS below them
Vsp sp 0 1.2
Egp gp sp gn 0 -1
Vdpwi dpwi 0 0.9
Vdpml dpml 0 0.9
Vdpcp dpcp 0 0.9
Vdppl dppl 0 0.9
Xpwi dpwi gp sp sp sg13_lv_pmos w=16u l=5u ng=1 m=1
Xpml dpml gp sp sp sg13_lv_pmos w=4u l=20u ng=1 m=1
Xpcp dpcp gp sp sp sg13_lv_pmos w=1u l=5u ng=1 m=1
Xppl dppl gp sp sp sg13_lv_pmos w=0.4u l=40u ng=1 m=1

.control
set num_threads = 1

* sweep the gates
dc Vgn -0.3 0.6 1m

* write the drain currents
let n_wi = -i(Vdnwi)
let n_ml = -i(Vdnml)
let n_nl = -i(Vdnnl)
let n_cn = -i(Vdncn)
let n_lg = -i(Vdnlg)
let n_vl = -i(Vdnvl)
let p_wi = i(Vdpwi)
let p_ml = i(Vdpml)
let p_cp = i(Vdpcp)
let p_pl = i(Vdppl)
set wr_singlescale
set wr_vecnames
wrdata units.dat n_wi n_ml n_nl n_cn n_lg n_vl p_wi p_ml p_cp p_pl
.endc
.end
