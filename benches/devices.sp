ifsense device bench

.csparam vmax={vdd}

* Each size is placed twice, once with its drain at 50 mV and once at VDD, so one
* downward gate sweep gives both curves in one plot. The pMOS gates and drains
* follow the nMOS sources with the sign reversed.
Vg gn 0 dc {vdd}
Vlin dlin_n 0 dc 0.05
Vsat dsat_n 0 dc {vdd}
Egp gp 0 gn 0 -1
Elin dlin_p 0 dlin_n 0 -1
Esat dsat_p 0 dsat_n 0 -1

* place nMOS at 50 mV
vlin_n_w420_l130_ng1 dlin_n dl_n_w420_l130_ng1 0
xlin_n_w420_l130_ng1 dl_n_w420_l130_ng1 gn 0 0 sg13_lv_nmos w=0.42u l=0.13u ng=1
vlin_n_w550_l130_ng1 dlin_n dl_n_w550_l130_ng1 0
xlin_n_w550_l130_ng1 dl_n_w550_l130_ng1 gn 0 0 sg13_lv_nmos w=0.55u l=0.13u ng=1
vlin_n_w640_l130_ng1 dlin_n dl_n_w640_l130_ng1 0
xlin_n_w640_l130_ng1 dl_n_w640_l130_ng1 gn 0 0 sg13_lv_nmos w=0.64u l=0.13u ng=1
vlin_n_w740_l130_ng1 dlin_n dl_n_w740_l130_ng1 0
xlin_n_w740_l130_ng1 dl_n_w740_l130_ng1 gn 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1
vlin_n_w1480_l130_ng2 dlin_n dl_n_w1480_l130_ng2 0
xlin_n_w1480_l130_ng2 dl_n_w1480_l130_ng2 gn 0 0 sg13_lv_nmos w=1.48u l=0.13u ng=2

* place nMOS at VDD
vsat_n_w420_l130_ng1 dsat_n ds_n_w420_l130_ng1 0
xsat_n_w420_l130_ng1 ds_n_w420_l130_ng1 gn 0 0 sg13_lv_nmos w=0.42u l=0.13u ng=1
vsat_n_w550_l130_ng1 dsat_n ds_n_w550_l130_ng1 0
xsat_n_w550_l130_ng1 ds_n_w550_l130_ng1 gn 0 0 sg13_lv_nmos w=0.55u l=0.13u ng=1
vsat_n_w640_l130_ng1 dsat_n ds_n_w640_l130_ng1 0
xsat_n_w640_l130_ng1 ds_n_w640_l130_ng1 gn 0 0 sg13_lv_nmos w=0.64u l=0.13u ng=1
vsat_n_w740_l130_ng1 dsat_n ds_n_w740_l130_ng1 0
xsat_n_w740_l130_ng1 ds_n_w740_l130_ng1 gn 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1
vsat_n_w1480_l130_ng2 dsat_n ds_n_w1480_l130_ng2 0
xsat_n_w1480_l130_ng2 ds_n_w1480_l130_ng2 gn 0 0 sg13_lv_nmos w=1.48u l=0.13u ng=2

* place pMOS at -50 mV
vlin_p_w420_l130_ng1 dl_p_w420_l130_ng1 dlin_p 0
xlin_p_w420_l130_ng1 dl_p_w420_l130_ng1 gp 0 0 sg13_lv_pmos w=0.42u l=0.13u ng=1
vlin_p_w640_l130_ng1 dl_p_w640_l130_ng1 dlin_p 0
xlin_p_w640_l130_ng1 dl_p_w640_l130_ng1 gp 0 0 sg13_lv_pmos w=0.64u l=0.13u ng=1
vlin_p_w840_l130_ng1 dl_p_w840_l130_ng1 dlin_p 0
xlin_p_w840_l130_ng1 dl_p_w840_l130_ng1 gp 0 0 sg13_lv_pmos w=0.84u l=0.13u ng=1
vlin_p_w1000_l130_ng1 dl_p_w1000_l130_ng1 dlin_p 0
xlin_p_w1000_l130_ng1 dl_p_w1000_l130_ng1 gp 0 0 sg13_lv_pmos w=1.00u l=0.13u ng=1
vlin_p_w1120_l130_ng1 dl_p_w1120_l130_ng1 dlin_p 0
xlin_p_w1120_l130_ng1 dl_p_w1120_l130_ng1 gp 0 0 sg13_lv_pmos w=1.12u l=0.13u ng=1
vlin_p_w2240_l130_ng2 dl_p_w2240_l130_ng2 dlin_p 0
xlin_p_w2240_l130_ng2 dl_p_w2240_l130_ng2 gp 0 0 sg13_lv_pmos w=2.24u l=0.13u ng=2

* place pMOS at -VDD
vsat_p_w420_l130_ng1 ds_p_w420_l130_ng1 dsat_p 0
xsat_p_w420_l130_ng1 ds_p_w420_l130_ng1 gp 0 0 sg13_lv_pmos w=0.42u l=0.13u ng=1
vsat_p_w640_l130_ng1 ds_p_w640_l130_ng1 dsat_p 0
xsat_p_w640_l130_ng1 ds_p_w640_l130_ng1 gp 0 0 sg13_lv_pmos w=0.64u l=0.13u ng=1
vsat_p_w840_l130_ng1 ds_p_w840_l130_ng1 dsat_p 0
xsat_p_w840_l130_ng1 ds_p_w840_l130_ng1 gp 0 0 sg13_lv_pmos w=0.84u l=0.13u ng=1
vsat_p_w1000_l130_ng1 ds_p_w1000_l130_ng1 dsat_p 0
xsat_p_w1000_l130_ng1 ds_p_w1000_l130_ng1 gp 0 0 sg13_lv_pmos w=1.00u l=0.13u ng=1
vsat_p_w1120_l130_ng1 ds_p_w1120_l130_ng1 dsat_p 0
xsat_p_w1120_l130_ng1 ds_p_w1120_l130_ng1 gp 0 0 sg13_lv_pmos w=1.12u l=0.13u ng=1
vsat_p_w2240_l130_ng2 ds_p_w2240_l130_ng2 dsat_p 0
xsat_p_w2240_l130_ng2 ds_p_w2240_l130_ng2 gp 0 0 sg13_lv_pmos w=2.24u l=0.13u ng=2

.control
* sweep the gate down from VDD
dc vg $&vmax 0 -0.5m
let vs = v(gn)
let n = length(vs)
let vmid = vs[1,n-2]

* check both ends of the sweep
let top_ok = abs(vs[0] - vmax) lt 1e-9
let bottom_ok = abs(vs[n-1]) lt 1e-9

foreach d n_w420_l130_ng1 n_w550_l130_ng1 n_w640_l130_ng1 n_w740_l130_ng1 n_w1480_l130_ng2 p_w420_l130_ng1 p_w640_l130_ng1 p_w840_l130_ng1 p_w1000_l130_ng1 p_w1120_l130_ng1 p_w2240_l130_ng2
  * Drop the previous device's vectors first, because a failed let or meas
  * keeps the old value and would print it under this device's name.
  unlet ilin isat imid gm gmax peak vpeak ipeak vgap ratio
  unlet {$d}_vth {$d}_ith {$d}_vth_vdd {$d}_dibl_mv {$d}_ion {$d}_ioff {$d}_vlow {$d}_s_mv_per_decade low
  let ilin = i(vlin_$d)
  let isat = i(vsat_$d)

  * take the slope by central difference
  let gm = (ilin[2,n-1] - ilin[0,n-3]) / (vs[2,n-1] - vs[0,n-3])
  let imid = ilin[1,n-2]

  * extrapolate from the steepest point
  let gmax = vecmax(gm)
  let peak = gm eq gmax
  let vpeak = vecmax(vmid * peak)
  let ipeak = vecmax(imid * peak)
  let {$d}_vth = vpeak - ipeak / gmax - 0.025
  print {$d}_vth

  * find the current at vth
  let vgap = vs - {$d}_vth
  meas dc {$d}_ith find ilin when vgap=0

  * find where the 50 mV curve carries a hundredth of it
  let low = ilin / {$d}_ith * 100
  meas dc {$d}_vlow when low=1
  let {$d}_s_mv_per_decade = ({$d}_vth - {$d}_vlow) * 1000 / 2
  print {$d}_s_mv_per_decade

  * find where the VDD curve carries it
  let ratio = isat / {$d}_ith
  meas dc {$d}_vth_vdd when ratio=1
  let {$d}_dibl_mv = ({$d}_vth - {$d}_vth_vdd) * 1000
  print {$d}_dibl_mv

  * read on and off currents at the sweep ends
  if top_ok and bottom_ok
    let {$d}_ion = isat[0]
    let {$d}_ioff = isat[n-1]
    print {$d}_ion
    print {$d}_ioff
  else
    echo sweep ends missed so no ion or ioff for $d
  end
end
.endc
.end
