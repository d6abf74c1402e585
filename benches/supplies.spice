* supply and references through their source impedances
vsup    vsup    0 dc {vdd}
rsup    vsup    vdd 1
vref_s  vref_s  0 dc 0.4
rref    vref_s  vref 20
vrefc_s vrefc_s 0 dc 0.4
rrefc   vrefc_s vrefc 20
vtop_s  vtop_s  0 dc 1.4
rtop    vtop_s  vtop 20

* control levels through 200 Ohm
vhi hi_s 0 dc {vdd}
rhi hi_s hi 200
vlo lo_s 0 dc 0
rlo lo_s lo 200
