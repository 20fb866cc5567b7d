photorec: log receptor's background level, background move, pulse heights and sawtooth
* The drawn log receptor photorec_ntap, whose schematic blocks/photorec/photorec.spice the
* generator copies into the run's folder as photorec_ntap.spice. Its N-MOS log element, W/L =
* 20/1 um, has its drain at VDD, its source at PH with the photodiode's cj and its gate one V_SG
* of the cp diode below VDD, biased by an nl mirror output that draws I_b = 10 nA out of ib, as
* in benches/photorec_dc.spice. sizing/fit/photorec.tcl sets the corner and the temperature
* below and reads the lines that start with "photorec ".
.lib cornerMOSlv.lib mos_tt
.temp 0
.include stimulus.spice
.include photorec_ntap.spice

.param vdd = 1.2
.param ib = 10n
.param ibg = 30n
.param amp = 1
.param saw_ibg = 0

Vdd vdd 0 {vdd}
Vbias vbias 0 {vdd}
Iref vbias bd {ib}
XB0 bd bd 0 0 sg13_lv_nmos w=0.5u l=50u ng=1 m=1
XB1 ib bd 0 0 sg13_lv_nmos w=0.5u l=50u ng=1 m=1
X1 ph ib vdd 0 photorec_ntap
Cpd ph 0 {cj}

* Photocurrent leaves PH: background with the locked pulse train, and the sawtooth.
Iph ph 0 DC {ibg} PULSE({ibg} {ibg*(1 + amp)} {t_start} {t_edge} {t_edge} {duty/fpulse - t_edge} {1/fpulse})
Isaw ph 0 DC 0 PWL(0 {saw_lo*saw_ibg}
+ {(1 - saw_fall)/fsaw} {saw_hi*saw_ibg} {1/fsaw} {saw_lo*saw_ibg}
+ {(2 - saw_fall)/fsaw} {saw_hi*saw_ibg} {2/fsaw} {saw_lo*saw_ibg}
+ {(3 - saw_fall)/fsaw} {saw_hi*saw_ibg} {3/fsaw} {saw_lo*saw_ibg})

.control
set num_threads = 1

* background levels
foreach i 30n 60n 1.5u 3u
  alterparam ibg = $i
  reset
  op
  let v = v(ph)
  echo "photorec level ibg=$i vph=$&v"
end

* pulse heights, four pulses after background alone
alterparam saw_ibg = 0
foreach i 30n 60n 3u
  foreach a 1 4
    alterparam ibg = $i
    alterparam amp = $a
    reset
    tran 20n 214u 0 20n
    meas tran before find v(ph) at=99u
    meas tran low min v(ph) from=100u to=214u
    let p = before - low
    echo "photorec pulse ibg=$i amp=$a height=$&p"
  end
end

* sawtooth, its second period
alterparam ibg = 0
alterparam amp = 0
foreach i 30n 1.5u
  alterparam saw_ibg = $i
  reset
  tran 2u 10m
  meas tran mean avg v(ph) from=5m to=10m
  meas tran low min v(ph) from=5m to=10m
  let s = mean - low
  echo "photorec saw ibg=$i mean=$&mean top=$&low drop=$&s"
end
.endc
.end
