stability: ota loop gain broken at out, reset loop and integrating loops with one and with all capacitors
.include $ROOT/spice/channel.spice

vsup vsup 0 dc {vdd}
rsup vsup vdd 1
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

* reset: rst1, rst2, rst3 on, bank precharging, t1 selected
xr vdd 0 vref vrefc vtop pdr innr dr or cr_o hi hi hi
+ hi hi hi hi lo lo lo lo  lo lo lo lo hi hi hi hi  hi lo lo lo lo hi hi hi channel_analog
vir or dr dc 0 ac 1
cpdr pdr 0 0.5p
clr or 0 1p

* integrating on Cint alone
xa vdd 0 vref vrefc vtop pda inna da oa ca_o lo lo lo
+ hi hi hi hi lo lo lo lo  lo lo lo lo hi hi hi hi  hi lo lo lo lo hi hi hi channel_analog
via oa da dc 0 ac 1
cpda pda 0 0.5p
cla oa 0 1p
* dc paths only, open above a few kHz
rdca1 oa inna 1t noisy=0
rdca2 pda vref 1t noisy=0

* integrating with all four capacitors
xb vdd 0 vref vrefc vtop pdb innb db ob cb_o lo lo lo
+ lo lo lo lo hi hi hi hi  hi hi hi hi lo lo lo lo  lo lo lo hi hi hi hi lo channel_analog
vib ob db dc 0 ac 1
cpdb pdb 0 0.5p
clb ob 0 1p
rdcb1 ob innb 1t noisy=0
rdcb2 pdb vref 1t noisy=0

.control
ac dec 40 10k 2g
let worst = 1000
foreach loop r a b
  let t = -v(d$loop) / v(o$loop)
  let tdb = db(t)
  let tph = 180 / pi * cph(t)
  meas ac fu_$loop when tdb=0 fall=1
  meas ac ph_$loop find tph at=fu_$loop
  let pm = 180 + ph_$loop
  let fmhz = fu_$loop / 1e6
  echo "loop $loop: unity gain at $&fmhz MHz, phase margin $&pm deg"
  if pm < worst
    let worst = pm
  end
end
echo "pm_deg = $&worst"
.endc
.end
