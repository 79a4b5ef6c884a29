* One kit device switched on, for the runner's model setup
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
Vd d 0 1.2
Vg g 0 1.2
X1 d g 0 0 sg13_lv_nmos w=1u l=0.13u
.control
op
let drain = i(vd)
print drain
.endc
.end
