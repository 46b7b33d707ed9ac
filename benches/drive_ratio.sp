* sg13_lv on-current per um at |Vgs| = |Vds| = vdd
.param vdd=1.2
.param w=1u
.param l=0.13u
.temp 25
.csparam width_um={w/1u}

* MODELS
.lib cornerMOSlv.lib mos_tt

* NMOS
vdn dn 0 {vdd}
vgn gn 0 {vdd}
xn dn gn 0 0 sg13_lv_nmos w={w} l={l} ng=1

* PMOS
vsp sp 0 {vdd}
vdp dp 0 0
xp dp 0 sp sp sg13_lv_pmos w={w} l={l} ng=1

* OPERATING POINT
.control
* An OpenMP build of ngspice runs two threads unless told otherwise.
set num_threads=1
op
let idn_per_um = -i(vdn) / width_um
let idp_per_um = i(vdp) / width_um
print idn_per_um idp_per_um
.endc
.end
