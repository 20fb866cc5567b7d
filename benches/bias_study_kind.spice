bias_study_kind: the drawn reference core against two of its kind in stronger inversion
* A study, run by hand with ngspice beside the kit's .spiceinit; the corner is the .lib and .temp
* lines below. Each core is the schematic's reference without its start-up and with one ml output
* held at 0.6 V:
*   k4a2     the drawn core: pair K = 4, triode device of a = 2 pl units
*   k5a2     K = 5, a = 2
*   k3a3     K = 3, a = 3
*   k4a2_na  the drawn core with NA 1 % wider (0.505 um), a ratio error of the nl mirror in branch A
*   k4a2_nc  the same with NC 1 % wider, in the gate diode's branch
* Hand values of q = I/I_spec(pl) from F(v_p - ln K) = (1 - 1/a) F(v_p), F(x) = ln^2(1 + e^(x/2)):
* 3.546 (k4a2), 5.647 (k5a2), 7.520 (k3a3). The larger q, the deeper the triode device and its
* gate diode sit in strong inversion, where I = q 2 n mu Cox (W/L) UT^2 holds best, and the larger
* the current for the same unit. The mirror's ratio errors enter through v_r = ln(K rho),
* rho = I_A/I_B, and the diode's share c = I_C/I_B: with both devices deep in strong inversion
* and V_SD of the triode device small, I = 2 n c (beta_R^2/beta_D) UT^2 ln^2(K rho), so a 1 %
* error moves I by 2/ln K = 1.44 % in branch A and by 1 % in branch C, and by more in moderate
* inversion.
* Printed: "kind_study NAME iref_na=" for each core, and the change of k4a2's current for the two
* 1 % errors in %.
.lib cornerMOSlv.lib mos_tt
.temp 0

Vdd vdd 0 1.2

.subckt core_k4a2 o vdd
XPA x x vdd vdd sg13_lv_pmos w=4u l=20u ng=1 m=1
XPB1 y x r vdd sg13_lv_pmos w=4u l=20u ng=1 m=1
XPB2 y x r vdd sg13_lv_pmos w=4u l=20u ng=1 m=1
XPB3 y x r vdd sg13_lv_pmos w=4u l=20u ng=1 m=1
XPB4 y x r vdd sg13_lv_pmos w=4u l=20u ng=1 m=1
XR1 r gd vdd vdd sg13_lv_pmos w=0.4u l=40u ng=1 m=1
XR2 r gd vdd vdd sg13_lv_pmos w=0.4u l=40u ng=1 m=1
XRD gd gd vdd vdd sg13_lv_pmos w=0.4u l=40u ng=1 m=1
XNB yb y 0 0 sg13_lv_nmos w=0.5u l=50u ng=1 m=1
XNA xa y 0 0 sg13_lv_nmos w=0.5u l=50u ng=1 m=1
XNC gc y 0 0 sg13_lv_nmos w=0.5u l=50u ng=1 m=1
XCB y y yb 0 sg13_lv_nmos w=8u l=4u ng=1 m=1
XCA x y xa 0 sg13_lv_nmos w=8u l=4u ng=1 m=1
XCC gd y gc 0 sg13_lv_nmos w=8u l=4u ng=1 m=1
XO o x vdd vdd sg13_lv_pmos w=4u l=20u ng=1 m=1
.ends core_k4a2

.subckt core_k5a2 o vdd
XPA x x vdd vdd sg13_lv_pmos w=4u l=20u ng=1 m=1
XPB1 y x r vdd sg13_lv_pmos w=4u l=20u ng=1 m=1
XPB2 y x r vdd sg13_lv_pmos w=4u l=20u ng=1 m=1
XPB3 y x r vdd sg13_lv_pmos w=4u l=20u ng=1 m=1
XPB4 y x r vdd sg13_lv_pmos w=4u l=20u ng=1 m=1
XPB5 y x r vdd sg13_lv_pmos w=4u l=20u ng=1 m=1
XR1 r gd vdd vdd sg13_lv_pmos w=0.4u l=40u ng=1 m=1
XR2 r gd vdd vdd sg13_lv_pmos w=0.4u l=40u ng=1 m=1
XRD gd gd vdd vdd sg13_lv_pmos w=0.4u l=40u ng=1 m=1
XNB yb y 0 0 sg13_lv_nmos w=0.5u l=50u ng=1 m=1
XNA xa y 0 0 sg13_lv_nmos w=0.5u l=50u ng=1 m=1
XNC gc y 0 0 sg13_lv_nmos w=0.5u l=50u ng=1 m=1
XCB y y yb 0 sg13_lv_nmos w=8u l=4u ng=1 m=1
XCA x y xa 0 sg13_lv_nmos w=8u l=4u ng=1 m=1
XCC gd y gc 0 sg13_lv_nmos w=8u l=4u ng=1 m=1
XO o x vdd vdd sg13_lv_pmos w=4u l=20u ng=1 m=1
.ends core_k5a2

.subckt core_k3a3 o vdd
XPA x x vdd vdd sg13_lv_pmos w=4u l=20u ng=1 m=1
XPB1 y x r vdd sg13_lv_pmos w=4u l=20u ng=1 m=1
XPB2 y x r vdd sg13_lv_pmos w=4u l=20u ng=1 m=1
XPB3 y x r vdd sg13_lv_pmos w=4u l=20u ng=1 m=1
XR1 r gd vdd vdd sg13_lv_pmos w=0.4u l=40u ng=1 m=1
XR2 r gd vdd vdd sg13_lv_pmos w=0.4u l=40u ng=1 m=1
XR3 r gd vdd vdd sg13_lv_pmos w=0.4u l=40u ng=1 m=1
XRD gd gd vdd vdd sg13_lv_pmos w=0.4u l=40u ng=1 m=1
XNB yb y 0 0 sg13_lv_nmos w=0.5u l=50u ng=1 m=1
XNA xa y 0 0 sg13_lv_nmos w=0.5u l=50u ng=1 m=1
XNC gc y 0 0 sg13_lv_nmos w=0.5u l=50u ng=1 m=1
XCB y y yb 0 sg13_lv_nmos w=8u l=4u ng=1 m=1
XCA x y xa 0 sg13_lv_nmos w=8u l=4u ng=1 m=1
XCC gd y gc 0 sg13_lv_nmos w=8u l=4u ng=1 m=1
XO o x vdd vdd sg13_lv_pmos w=4u l=20u ng=1 m=1
.ends core_k3a3

.subckt core_k4a2_na o vdd
XPA x x vdd vdd sg13_lv_pmos w=4u l=20u ng=1 m=1
XPB1 y x r vdd sg13_lv_pmos w=4u l=20u ng=1 m=1
XPB2 y x r vdd sg13_lv_pmos w=4u l=20u ng=1 m=1
XPB3 y x r vdd sg13_lv_pmos w=4u l=20u ng=1 m=1
XPB4 y x r vdd sg13_lv_pmos w=4u l=20u ng=1 m=1
XR1 r gd vdd vdd sg13_lv_pmos w=0.4u l=40u ng=1 m=1
XR2 r gd vdd vdd sg13_lv_pmos w=0.4u l=40u ng=1 m=1
XRD gd gd vdd vdd sg13_lv_pmos w=0.4u l=40u ng=1 m=1
XNB yb y 0 0 sg13_lv_nmos w=0.5u l=50u ng=1 m=1
XNA xa y 0 0 sg13_lv_nmos w=0.505u l=50u ng=1 m=1
XNC gc y 0 0 sg13_lv_nmos w=0.5u l=50u ng=1 m=1
XCB y y yb 0 sg13_lv_nmos w=8u l=4u ng=1 m=1
XCA x y xa 0 sg13_lv_nmos w=8u l=4u ng=1 m=1
XCC gd y gc 0 sg13_lv_nmos w=8u l=4u ng=1 m=1
XO o x vdd vdd sg13_lv_pmos w=4u l=20u ng=1 m=1
.ends core_k4a2_na

.subckt core_k4a2_nc o vdd
XPA x x vdd vdd sg13_lv_pmos w=4u l=20u ng=1 m=1
XPB1 y x r vdd sg13_lv_pmos w=4u l=20u ng=1 m=1
XPB2 y x r vdd sg13_lv_pmos w=4u l=20u ng=1 m=1
XPB3 y x r vdd sg13_lv_pmos w=4u l=20u ng=1 m=1
XPB4 y x r vdd sg13_lv_pmos w=4u l=20u ng=1 m=1
XR1 r gd vdd vdd sg13_lv_pmos w=0.4u l=40u ng=1 m=1
XR2 r gd vdd vdd sg13_lv_pmos w=0.4u l=40u ng=1 m=1
XRD gd gd vdd vdd sg13_lv_pmos w=0.4u l=40u ng=1 m=1
XNB yb y 0 0 sg13_lv_nmos w=0.5u l=50u ng=1 m=1
XNA xa y 0 0 sg13_lv_nmos w=0.5u l=50u ng=1 m=1
XNC gc y 0 0 sg13_lv_nmos w=0.505u l=50u ng=1 m=1
XCB y y yb 0 sg13_lv_nmos w=8u l=4u ng=1 m=1
XCA x y xa 0 sg13_lv_nmos w=8u l=4u ng=1 m=1
XCC gd y gc 0 sg13_lv_nmos w=8u l=4u ng=1 m=1
XO o x vdd vdd sg13_lv_pmos w=4u l=20u ng=1 m=1
.ends core_k4a2_nc

* the cores, each output held at 0.6 V
Vk4a2 o_k4a2 0 0.6
Xk4a2 o_k4a2 vdd core_k4a2
Vk5a2 o_k5a2 0 0.6
Xk5a2 o_k5a2 vdd core_k5a2
Vk3a3 o_k3a3 0 0.6
Xk3a3 o_k3a3 vdd core_k3a3
Vk4a2_na o_k4a2_na 0 0.6
Xk4a2_na o_k4a2_na vdd core_k4a2_na
Vk4a2_nc o_k4a2_nc 0 0.6
Xk4a2_nc o_k4a2_nc vdd core_k4a2_nc
.nodeset v(xk4a2.y)=0.3 v(xk5a2.y)=0.3 v(xk3a3.y)=0.3 v(xk4a2_na.y)=0.3 v(xk4a2_nc.y)=0.3

.control
set num_threads = 1
op
foreach name k4a2 k5a2 k3a3 k4a2_na k4a2_nc
  let i = 1e9*i(v$name)
  echo "kind_study $name iref_na=$&i"
end
let sens_na = 100*(i(vk4a2_na)/i(vk4a2) - 1)
let sens_nc = 100*(i(vk4a2_nc)/i(vk4a2) - 1)
echo "kind_study sens_na_pct=$&sens_na sens_nc_pct=$&sens_nc"
.endc
.end
