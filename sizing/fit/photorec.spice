photorec: log receptor's background level, background move, pulse heights and sawtooth
* The N-MOS source-connected log receptor of the architecture, section 3.1: W/L = 20/1 um,
* drain at VDD, gate at vg, source at PH with the photodiode's cj, bulk at VSS. The gate is at
* 1.0 V, the bias below VDD that the background-move study used. sizing/fit/photorec.tcl sets
* the corner and the temperature below and reads the lines that start with "photorec ".
.lib cornerMOSlv.lib mos_tt
.temp 0
.include stimulus.spice

.param vdd = 1.2
.param vg = 1.0
.param ibg = 30n
.param amp = 1
.param saw_ibg = 0

Vdd vdd 0 {vdd}
Vg vg 0 {vg}
XM1 vdd vg ph 0 sg13_lv_nmos w=20u l=1u ng=1 m=1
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
    tran 20n 214u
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
