* study_nmos_gate.spice -- gate current of the sg13_lv_nmos nl and ml units at ff_85
*
* One nl unit (0.5/50 um) and one ml unit (4/20 um), each with its gate and drain on sources
* of one voltage, as in a diode, swept from 0.1 to 0.7 V at ff, 85 C. Printed for each point:
* drain and gate current of each unit. In a cascoded N mirror the input branch feeds every
* gate, so the output loses about the output devices' gate current over the input current.
.lib cornerMOSlv.lib mos_ff
.temp 85

Vgnl gnl 0 0
Vgml gml 0 0
Xnlg dnl gnl 0 0 sg13_lv_nmos w=0.5u l=50u ng=1 m=1
Xmlg dml gml 0 0 sg13_lv_nmos w=4u l=20u ng=1 m=1
Vdnl dnl 0 0
Vdml dml 0 0

.control
set num_threads = 1
foreach v 0.1 0.2 0.3 0.4 0.5 0.6 0.7
  alter vgnl dc = $v
  alter vgml dc = $v
  alter vdnl dc = $v
  alter vdml dc = $v
  op
  let id_nl = -i(vdnl)
  let ig_nl = -i(vgnl)
  let id_ml = -i(vdml)
  let ig_ml = -i(vgml)
  echo "gate v=$v: nl id $&id_nl A ig $&ig_nl A, ml id $&id_ml A ig $&ig_ml A"
  destroy all
end
.endc
.end
