ota open-loop gain, bandwidth, loop stability, noise and supply current, on the core

* in each core rst1 and rst3 hold pd and cr on vref, rst2 is open, and the ota drives out;
* the comparator watches out against t1
vt t 0 0.6

.param vref=0.4
.options sparse

* open loop, held at out = vtgt by a slow servo on inn
vsup1 vdd1 0 {vdd}
vr1 r1 0 {vref}
rr1 r1 inp1 20
x1 vdd1 0 inp1 pd1 inn1 cr1 vdd1 0 vdd1 out1 out1 t cmp1 core
cpd1 pd1 0 0.5p
cint1 pd1 cr1 0.2p
cl1 out1 0 2p
vin inn1 xs dc 0 ac 1
vtgt tg 0 0.9
gserv 0 xs out1 tg 1u
cxs xs 0 1
rxs xs 0 1e12
* the servo also balances at inn near -1 MV with out on a rail: start it near vref
.nodeset v(xs)=0.4

* drive test: out held at 0.9 V, input overdriven
vsup5 vdd5 0 {vdd}
vr5 r5 0 {vref}
rr5 r5 inp5 20
x5 vdd5 0 inp5 pd5 inn5 cr5 vdd5 0 vdd5 out5 out5 t cmp5 core
cpd5 pd5 0 0.5p
cint5 pd5 cr5 0.2p
vod inn5 r5 0
vhold out5h 0 0.9
rhold out5 out5h 1

* loops broken at out: inn = vref + beta * (out - vset)
.param cbig=1 lbig=1g
vset st 0 0.4

vsup2 vdd2 0 {vdd}
vr2 r2 0 {vref}
rr2 r2 inp2 20
x2 vdd2 0 inp2 pd2 inn2 cr2 vdd2 0 vdd2 out2 out2 t cmp2 core
cpd2 pd2 0 0.5p
cint2 pd2 cr2 0.2p
cl2 out2 0 1.9p
lb2 out2 fb2 {lbig}
cb2 fb2 ac2 {cbig}
vac2 ac2 0 dc 0 ac 1
e2 inn2 r2 fb2 st 1

vsup3 vdd3 0 {vdd}
vr3 r3 0 {vref}
rr3 r3 inp3 20
x3 vdd3 0 inp3 pd3 inn3 cr3 vdd3 0 vdd3 out3 out3 t cmp3 core
cpd3 pd3 0 0.5p
cint3 pd3 cr3 0.2p
cl3 out3 0 1.15p
lb3 out3 fb3 {lbig}
cb3 fb3 ac3 {cbig}
vac3 ac3 0 dc 0 ac 1
e3 inn3 r3 fb3 st 0.25

vsup4 vdd4 0 {vdd}
vr4 r4 0 {vref}
rr4 r4 inp4 20
x4 vdd4 0 inp4 pd4 inn4 cr4 vdd4 0 vdd4 out4 out4 t cmp4 core
cpd4 pd4 0 0.5p
cint4 pd4 cr4 0.2p
cl4 out4 0 1.5p
lb4 out4 fb4 {lbig}
cb4 fb4 ac4 {cbig}
vac4 ac4 0 dc 0 ac 1
e4 inn4 r4 fb4 st 0.9

* reset loop through rst2, for the supply current of the core
vsup6 vdd6 0 {vdd}
vr6 r6 0 {vref}
rr6 r6 inp6 20
x6 vdd6 0 inp6 pd6 inn6 cr6 vdd6 vdd6 vdd6 out6 out6 t cmp6 core
cpd6 pd6 0 0.5p
cint6 pd6 cr6 0.2p
cl6 out6 0 1.9p

.control
set fail = 0
set a0min = 1000
set a0edge = 1000
set a0swing = 1000
set pm2 = 1000
set pm3 = 1000
set pm4 = 1000

foreach lev 0.35 0.4 0.45 0.9 1.35 1.45
  alter vtgt dc = $lev
  ac dec 20 10 1g
  let a0 = db(v(out1)[0])
  echo "a0 at $lev V: $&a0 dB"
  if ($lev = 0.35) | ($lev = 1.45)
    if a0 < $a0swing
      set a0swing = "$&a0"
    end
  end
  if ($lev = 0.4) | ($lev = 1.45)
    if a0 < $a0edge
      set a0edge = "$&a0"
    end
  end
  if ($lev > 0.42) & ($lev < 1.4)
    if a0 < $a0min
      set a0min = "$&a0"
    end
  end
  if $lev = 0.9
    let gbw = -1
    meas ac gbw when vdb(out1)=0
    if gbw < 0
      set fail = "{$fail + 1}"
    end
    let gbw_mhz = gbw / 1e6
    set gbwv = "$&gbw_mhz"
  end
  destroy
end

foreach lev 0.4 0.9 1.4
  alter vset dc = $lev
  ac dec 40 1k 2g
  foreach k 2 3 4
    let t = -v(out{$k})
    let ph = 180 / pi * cph(t)
    let fc = -1
    let pm = -1000
    meas ac fc when vdb(out{$k})=0
    if fc < 0
      set fail = "{$fail + 1}"
    else
      meas ac pm find ph at=$&fc
      let pm = pm + 180
    end
    echo "loop $k at $lev V: fc $&fc Hz, pm $&pm deg"
    if ($k = 2) & (pm < $pm2)
      set pm2 = "$&pm"
    end
    if ($k = 3) & (pm < $pm3)
      set pm3 = "$&pm"
    end
    if ($k = 4) & (pm < $pm4)
      set pm4 = "$&pm"
    end
  end
  destroy
end

alter vtgt dc = 0.9
noise v(out1) vin dec 20 1k 10meg
setplot noise1
let vn_nv = inoise_spectrum[60] * 1e9
if abs(frequency[60] / 1e6 - 1) > 1e-6
  set fail = "{$fail + 1}"
end
set vnv = "$&vn_nv"
destroy

alter vod dc = -0.1
op
let isrc_ua = i(vhold) * 1e6
set isrc = "$&isrc_ua"
alter vod dc = 0.1
op
let isnk_ua = -i(vhold) * 1e6
set isnk = "$&isnk_ua"
destroy

tran 2n 4u
let iq = 1
meas tran iq avg i(vsup6) from=3u to=4u
if iq > 0
  set fail = "{$fail + 1}"
end
let iq_ua = -iq * 1e6
set iqv = "$&iq_ua"

if $fail = 0
  echo "a0_db = $a0min"
  echo "a0_edge_db = $a0edge"
  echo "a0_swing_db = $a0swing"
  echo "gbw_mhz = $gbwv"
  echo "pm_reset_deg = $pm2"
  echo "pm_int0_deg = $pm3"
  echo "pm_int4_deg = $pm4"
  echo "vn_nv = $vnv"
  echo "isrc_ua = $isrc"
  echo "isnk_ua = $isnk"
  echo "iq_core_ua = $iqv"
else
  echo "measurement failures: $fail"
end
rusage time
.endc
.end
