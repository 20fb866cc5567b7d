* study_case1_background.spice -- issue 6, case 1: how far the photoreceptor node moves when
* the room light moves over the whole allowed background range, and what that does to the
* splitter outputs vn and vp.
*
* What it shows
*   The N-MOS source-connected log photoreceptor of the architecture, section 3.1: drain at
*   VDD, gate at vg (VDD, or a bias below it), source at PH, the photocurrent from PH to VSS
*   beside the photodiode's 0.5 pF (cj of the locked stimulus). W/L = 20/1 um, the size the
*   architecture's section 3.1 measured (not a library unit: neither `wi` 16/5 nor `ml` 4/20
*   is a log element). Bulk at VSS (p-substrate).
*   For the corner chosen by the .lib line and for 0 and 85 C, and for vg = 1.2 V and 1.0 V:
*     1. DC: vph at 30 nA and at 3 uA, the move between them, and the slope per e-fold;
*        the pulse excursions P1 (1x at 30 nA) and P4 (4x at 3 uA) as DC differences.
*     2. Transient: background 30 nA -> 3 uA in 10 ms (rise in light), hold 5 ms,
*        3 uA -> 30 nA in 10 ms (fall in light), hold 5 ms; vph's move in each ramp.
*     3. The splitter's outputs, computed from the measured move (no splitter exists yet):
*        a first-order high-pass of tau = 1/(2 pi 1 Hz) (the architecture's "high-pass
*        <= 1 Hz", the fastest allowed, so the most favourable) passes a fraction
*        k = (tau/T)(1 - exp(-T/tau)) of a ramp of length T = 10 ms. For G = 1, 2, 4 and
*        vref = 0.4 V it prints, for a rise in light, vn's peak with the largest pulse on
*        top (vref + G k dV + G P4) and vp's low (vref - G k dV - G P4); for a fall in
*        light, vp's DC peak (vref + G k dV) and vn's DC low (vref - G k dV); and the time
*        after the ramp until vn (rise) is back under the ceiling with an amp-4 pulse on top,
*        t = tau ln(G k dV / (vceil - vref - G P4)) (never, if vceil - vref <= G P4).
*        vceil = 0.6 V is the architecture's P-input ceiling at ss_0 (section 3.1); the other
*        corners' ceilings are not fixed by the plan and are printed only as an estimate by
*        the companion lines of part 4.
*     4. Estimate of the P-input range (no OTA exists yet): V_SG of one P-MOS `wi` unit
*        (16/5) and V_GS of one N-MOS `ml` unit (4/20), each diode-connected at 50 nA;
*        ceiling ~ VDD - V_SG - 4 UT (tail saturated), floor ~ V_GS,n - V_SG + 4 UT
*        (input device saturated above an N-MOS load diode). A rough guide only.
*
* How to run (from a run folder outside the repository):
*   export PDK_ROOT=/opt/pdk PDK=ihp-sg13g2 OMP_NUM_THREADS=1
*   cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit .
*   for p in ss tt ff; do
*     sed "s/mos_ss/mos_$p/" $REPO/benches/study_case1_background.spice > c1_$p.spice
*     ngspice -b c1_$p.spice > c1_$p.log
*   done
*   grep '^c1 ' c1_*.log
* Every result line starts with "c1 ". Deterministic (no mismatch, no random source).

.lib cornerMOSlv.lib mos_ss

.param vdd = 1.2
.param cj = 0.5p

Vdd vdd 0 {vdd}
Vg  vg  0 1.2
XM1 vdd vg ph 0 sg13_lv_nmos w=20u l=1u ng=1 m=1
Cpd ph 0 {cj}
* Photocurrent leaves PH. DC value for part 1; the PWL is used by part 2.
Iph ph 0 DC 30n PWL(0 30n 1m 30n 11m 3u 16m 3u 26m 30n 31m 30n)

* Part 4: one P-MOS wi unit and one N-MOS ml unit, each diode-connected at 50 nA.
XMP vdd sp sp vdd sg13_lv_pmos w=16u l=5u ng=1 m=1
Ip  sp 0 50n
XMN dn dn 0 0 sg13_lv_nmos w=4u l=20u ng=1 m=1
In  vdd dn 50n

.control
set num_threads=1
* Results are kept in shell variables: each analysis opens a new plot, and vectors made
* by let live only in the plot that was current.
set vref = 0.4
set vceil = 0.6
set tr = 10m
let tau = 1/(2*pi*1)
let kk = (tau/$tr)*(1 - exp(-$tr/tau))
set tau = "$&tau"
set kk = "$&kk"
echo "c1 high-pass tau = $tau s, fraction of a 10 ms ramp passed k = $kk"
foreach t 0 85
  option temp=$t
  let ut = 1.380649e-23*($t + 273.15)/1.602177e-19
  set ut = "$&ut"
  foreach g 1.2 1.0
    alter Vg dc=$g
    * 1. DC points
    alter Iph dc=30n
    op
    let x = v(ph)
    set v30n = "$&x"
    let x = v(vdd) - v(sp)
    set vsg = "$&x"
    let x = v(dn)
    set vgsn = "$&x"
    alter Iph dc=60n
    op
    let x = v(ph)
    set v60n = "$&x"
    alter Iph dc=3u
    op
    let x = v(ph)
    set v3u = "$&x"
    alter Iph dc=15u
    op
    let x = v(ph)
    set v15u = "$&x"
    let dv = $v30n - $v3u
    let slope = dv/ln(100)
    let p1 = $v30n - $v60n
    let p4 = $v3u - $v15u
    set p4 = "$&p4"
    let vds = 1.2 - $v30n
    echo "c1 T=$t vg=$g DC: vph(30n)=$v30n vph(3u)=$v3u move=$&dv slope/e-fold=$&slope P1(1x,30n)=$&p1 P4(4x,3u)=$&p4 VDS(30n)=$&vds"
    alter Iph dc=30n
    * 2. transient ramps (the PWL of Iph)
    tran 20u 31m
    meas tran va find v(ph) at=0.9m
    meas tran vb find v(ph) at=11m
    meas tran vc find v(ph) at=16m
    meas tran vd find v(ph) at=26m
    let x = va - vb
    set drise = "$&x"
    let x = vd - vc
    set dfall = "$&x"
    echo "c1 T=$t vg=$g tran: rise 30n->3u in 10 ms, vph falls by $drise ; fall 3u->30n in 10 ms, vph rises by $dfall"
    * 3. splitter outputs from the transient move and the DC pulse size P4
    foreach gg 1 2 4
      let vn_hi = $vref + $gg*$kk*$drise + $gg*$p4
      let vp_lo = $vref - $gg*$kk*$drise - $gg*$p4
      let vp_hi = $vref + $gg*$kk*$dfall
      let vn_lo = $vref - $gg*$kk*$dfall
      let room = $vceil - $vref - $gg*$p4
      let trec = -1
      if room > 0
        let trec = $tau*ln($gg*$kk*$drise/room)
        if trec < 0
          let trec = 0
        end
      end
      echo "c1 T=$t vg=$g G=$gg rise: vn_peak=$&vn_hi vp_low=$&vp_lo | fall: vp_dc_peak=$&vp_hi vn_dc_low=$&vn_lo | t_back_under_0.6V(vn+amp4)=$&trec s (-1: never)"
    end
  end
  * 4. P-input range estimate at 50 nA (rough guide)
  let ce = 1.2 - $vsg - 4*$ut
  let fl = $vgsn - $vsg + 4*$ut
  echo "c1 T=$t estimate: V_SG(p wi,50n)=$vsg V_GS(n ml,50n)=$vgsn ceiling~$&ce floor~$&fl"
end
.endc
.end
