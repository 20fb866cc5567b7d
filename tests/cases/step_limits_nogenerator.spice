* step limits written by hand
.param tmax_ota = 2u
.param reltol_ota = 1e-3
.param tmax_pulse = 500n
.param reltol_pulse = 1e-4
.csparam tmax_ota = {tmax_ota}
.csparam reltol_ota = {reltol_ota}
.csparam tmax_pulse = {tmax_pulse}
.csparam reltol_pulse = {reltol_pulse}
