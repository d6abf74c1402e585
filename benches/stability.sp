stability: ota loop gain broken at out, reset loop and integrating loops with one and with all capacitors
.include $ROOT/spice/channel.spice
.include $ROOT/benches/supplies.spice

* reset: rst1, rst2, rst3 on, bank precharging, t1 selected
xrst vdd 0 vref vrefc vtop pd_rst inn_rst drv_rst out_rst cmp_rst hi hi hi
+ hi hi hi hi lo lo lo lo  lo lo lo lo hi hi hi hi  hi lo lo lo lo hi hi hi channel_analog
vi_rst out_rst drv_rst dc 0 ac 1
ii_rst 0 out_rst dc 0 ac 0
cpd_rst pd_rst 0 0.5p
cl_rst out_rst 0 1p

* integrating on Cint alone
xone vdd 0 vref vrefc vtop pd_one inn_one drv_one out_one cmp_one lo lo lo
+ hi hi hi hi lo lo lo lo  lo lo lo lo hi hi hi hi  hi lo lo lo lo hi hi hi channel_analog
vi_one out_one drv_one dc 0 ac 1
ii_one 0 out_one dc 0 ac 0
cpd_one pd_one 0 0.5p
cl_one out_one 0 1p
* dc paths only, open above a few hundred Hz
rdc_one_out out_one inn_one 1g noisy=0
rdc_one_pd pd_one vref 1g noisy=0

* integrating with all four capacitors
xall vdd 0 vref vrefc vtop pd_all inn_all drv_all out_all cmp_all lo lo lo
+ lo lo lo lo hi hi hi hi  hi hi hi hi lo lo lo lo  lo lo lo hi hi hi hi lo channel_analog
vi_all out_all drv_all dc 0 ac 1
ii_all 0 out_all dc 0 ac 0
cpd_all pd_all 0 0.5p
cl_all out_all 0 1p
rdc_all_out out_all inn_all 1g noisy=0
rdc_all_pd pd_all vref 1g noisy=0

.control
* middlebrook's double injection: a voltage run, then a current run
ac dec 40 10k 2g
foreach loop rst one all
  let tv_$loop = -v(drv_$loop) / v(out_$loop)
  alter vi_$loop acmag = 0
  alter ii_$loop acmag = 1
end
ac dec 40 10k 2g

let worst = 1000
foreach loop rst one all
  let ti = i(vi_$loop) / (1 - i(vi_$loop))
  let tv = ac1.tv_$loop
  let gain = (tv * ti - 1) / (tv + ti + 2)
  let gain_db = db(gain)
  let gain_ph = 180 / pi * cph(gain)
  meas ac fu_$loop when gain_db=0 fall=1
  meas ac ph_$loop find gain_ph at=fu_$loop
  let pm = 180 + ph_$loop
  let fmhz = fu_$loop / 1e6
  echo "loop $loop: unity gain at $&fmhz MHz, phase margin $&pm deg"
  if pm lt worst
    let worst = pm
  end
end
echo "pm_deg = $&worst"
rusage time
.endc
.end
