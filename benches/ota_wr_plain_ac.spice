ota_wr_plain_ac: open-loop gain, output range, unity-gain frequency and phase margin of ota_wr_plain
* The cell's loop is closed for DC (out to inn through 1 GH) and open for AC (inn to ground
* through 1 F), so every operating point is the follower's, balanced, and v(out)/v(inp) is the
* open-loop gain A(f) above a few uHz. Tail current I_B = ibias into ib, I_S = 2 I_B into ibn,
* I_O = 8 I_B into io; the output drives cload (0.3 and 1 pF from the rows, the splitter's
* capacitors and the next inputs).
* Figures:
*   gain_db_p             |A(1 Hz)| with the input at 0.45 V, the splitter's reference
*   gain_lo_db, gain_hi_db  |A(1 Hz)| with the input at 0.184 V and at 0.716 V, where the
*                         splitter's outputs must reach: vp down to vref - 0.216 V and vn up to
*                         vref + 0.216 V at 85 C, for vref from 0.40 to 0.50 V
*   out_lo_p, out_hi_p    the follower's levels, either side of 0.45 V, where |A(1 Hz)| falls to
*                         60 dB, each found by 14 halvings between 0.45 V and 0.02 V or 1.18 V
*                         (resolution 0.05 mV); 0.02 V or 1.18 V where the gain holds there
*   fu_khz                the frequency where |A| = 1, input at 0.45 V
*   fu_ratio              fu over gm1/(2 pi C_c), gm1 = I_B/(2 n UT) of the first stage with n
*                         fitted on one pair unit in the same run, C_c = 303.0 fF
*   pm_deg                180 degrees plus the phase of A at fu
*   n                     the fitted slope factor, information
* Hand check: at I_B = 5 nA, tt_0, gm1 = 5n/(2*1.27*23.5m) = 84 nS and fu = 84n/(2 pi 303.0f)
* = 44 kHz; the output stage's pole gm5/cload, gm5 = 40n/(1.3*23.5m) = 1.3 uS, is at 210 kHz with
* 1 pF and 700 kHz with 0.3 pF, which with the fold nodes' poles and the first stage's output o1
* sets the margin.
.param isink = {2*ibias}
.param iout = {8*ibias}
.param cload = 1p

Vdd vdd 0 {vdd}
Vin inp 0 DC 0.45 AC 1
Ib1 vdd ib1 {ibias}
Is1 vdd ibn1 {isink}
Io1 vdd io1 {iout}
X1 inp inn out ib1 ibn1 io1 vdd 0 ota_wr_plain
Lfb out inn 1G
Cfb inn 0 1
Cl out 0 {cload}

* the tail current and UT as node voltages, so that the control block can read them
Vitail itail 0 {ibias}
But ut 0 V='8.617333262e-5*(temper + 273.15)'

* fit device: one pair unit, n-well at its source, drain 0.3 V below it
Vfs fs 0 0.9
Vsg fs fg 0
Vfd fd 0 0.6
Xfit fd fg fs fs sg13_lv_pmos w=1u l=5u ng=1 m=1

.control
* fit n of a pair unit at I_B/2
dc vsg 0 0.8 0.1m
let ib = v(itail)[0]
let kt = v(ut)[0]
let ilo = 0.95*ib/2
let ihi = 1.05*ib/2
meas dc vsg_lo when i(vfd)=$&ilo
meas dc vsg_hi when i(vfd)=$&ihi
let n = (vsg_hi - vsg_lo)/(kt*ln(1.05/0.95))
set fit_n = $&n
let gm_hand = ib/(2*n*kt)
set fu_hand = $&gm_hand
let fu_hand = gm_hand/(2*pi*303.0f)
set fu_hand = $&fu_hand

* open-loop gain at the ends of the output range and at the reference
alter vin dc = 0.184
ac lin 1 1 1
let gain_lo_db = db(v(out))
echo "gain_lo_db = $&gain_lo_db"
alter vin dc = 0.716
ac lin 1 1 1
let gain_hi_db = db(v(out))
echo "gain_hi_db = $&gain_hi_db"
alter vin dc = 0.45
ac lin 1 1 1
let gain_db_p = db(v(out))
echo "gain_db_p = $&gain_db_p"

* output range: halve the interval between 0.45 V, where the gain is above 60 dB, and an end.
* The state lives in shell variables, since each ac run opens a new plot.
set amin = 60
set vin_in = 0.45
foreach vend 0.02 1.18
  alter vin dc = $vend
  ac lin 1 1 1
  let g = db(v(out))
  if g ge $amin
    set vedge = $vend
  else
    set vgood = $vin_in
    set vbad = $vend
    repeat 14
      let vmid = ($vgood + $vbad)/2
      set vmid = $&vmid
      alter vin dc = $vmid
      ac lin 1 1 1
      let g = db(v(out))
      if g ge $amin
        set vgood = $vmid
      else
        set vbad = $vmid
      end
    end
    let vedge = ($vgood + $vbad)/2
    set vedge = $&vedge
  end
  if $vend lt 0.45
    echo "out_lo_p = $vedge"
  else
    echo "out_hi_p = $vedge"
  end
end

* unity-gain frequency and phase margin at the reference
alter vin dc = 0.45
ac dec 50 10 100meg
let mag = db(v(out))
let ph = 180/pi*cph(v(out))
meas ac fu when mag=0 fall=1
meas ac ph_u find ph at=fu
let pm_deg = 180 + ph_u
let fu_khz = fu/1k
let fu_ratio = fu/$fu_hand
echo "n = $fit_n"
echo "fu_khz = $&fu_khz"
echo "fu_ratio = $&fu_ratio"
echo "pm_deg = $&pm_deg"
.endc
.end
