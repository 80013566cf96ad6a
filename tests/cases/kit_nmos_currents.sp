* Kit nMOS at tt with its drain at 1.2 V, gate at 0 and 1.2 V
*@ figures: ion ioff
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.temp 25
vd d 0 1.2
vg g 0 1.2
x1 d g 0 0 sg13_lv_nmos w=420n l=130n ng=1
.control
op
let ion = -i(vd)
print ion
alter vg dc = 0
op
let ioff = -i(vd)
print ioff
.endc
.end
