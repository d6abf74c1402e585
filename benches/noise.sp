noise: dynamic range estimate from .noise in segment 0, kT of the integration node and the saturation run
.include $ROOT/spice/channel.spice
.include $ROOT/benches/fixture.spice
* hold stays low in the saturation run, as in the sat bench
.param hold_rise=10u

* the copies below have their own references so that the channel's stay unloaded
vref_x  vref_xs  0 dc 0.4
rref_x  vref_xs  vref_x 20
vrefc_x vrefc_xs 0 dc 0.4
rrefc_x vrefc_xs vrefc_x 20
vtop_x  vtop_xs  0 dc 1.4
rtop_x  vtop_xs  vtop_x 20

* integrating on Cint alone, for .noise
xn vdd 0 vref_x vrefc_x vtop_x pdn innn outn outn cn_o lo lo lo
+ hi hi hi hi lo lo lo lo  lo lo lo lo hi hi hi hi  hi lo lo lo lo hi hi hi channel_analog
cpdn pdn 0 0.5p
cln outn 0 1p
* dc paths only, open above a few hundred Hz
rdcn1 outn innn 1g noisy=0
rdcn2 pdn vref_x 1g noisy=0

* the moment rst1 opens: rst2 open, cr on vref; rst1 switched by the control block
xc vdd 0 vref_x vrefc_x vtop_x pdc innc outc outc cc_o rst1c lo hi
+ hi hi hi hi lo lo lo lo  lo lo lo lo hi hi hi hi  hi lo lo lo lo hi hi hi channel_analog
vrst1c rst1c_s 0 dc 0
rrst1c rst1c_s rst1c 200
cpdc pdc 0 0.5p
clc outc 0 1p
rdcc1 outc innc 1g noisy=0
rdcc2 pdc vref_x 1g noisy=0
iacp 0 pdc dc 0 ac 0
iaci 0 innc dc 0 ac 0

btemp tsense 0 v = temper

* reference input for .noise; only the output noise is used
vnoise_in noise_in 0 dc 0 ac 1
rnoise_in noise_in 0 1k noisy=0

.control
* results live in the constant plot, visible across analyses
let vn_out = 0
let cpd = 0
let cinn = 0
let kt = 0
let isat = 0

* output noise of the integrating channel, 250 kHz to 1 GHz
noise v(outn) vnoise_in dec 20 250k 1g
setplot noise2
let vn_out = onoise_total
setplot noise1

* integration-node capacitance, rst1 off
alter iacp acmag = 1
ac lin 1 1meg 1meg
let cpd = 1 / (2 * pi * 1e6 * abs(v(pdc)))

* inn capacitance while rst1 clamps pd, for the rst2 term
alter iacp acmag = 0
alter iaci acmag = 1
alter vrst1c dc = @vsup[dc]
ac lin 1 1meg 1meg
let cinn = 1 / (2 * pi * 1e6 * abs(v(innc)))

op
let kt = 1.380649e-23 * (v(tsense) + 273.15)

* saturation current, as the sat bench takes it
save v(out)
alter ipd dc = 2.5e-6
tran 0.5n 3.9u 0 0.5n
meas tran tfull when v(out)=1.4 rise=1
let isat = 2.5e-6 * (tfull - 0.9e-6) / 2e-6

* charge estimate: ota noise through Cint, kT of the integration node
let cint = 0.2e-12
let tint = 2e-6
let q_ota = cint * vn_out
let q_ktc = sqrt(kt * cpd)
let qn = sqrt(q_ota^2 + q_ktc^2)
let dr = 20 * log10(isat / (qn / tint))

* rst2 sampled on inn reaches pd through C0 and out through Cint
let q_rst2 = sqrt(kt / cinn) * cpd
let qn_rst2 = sqrt(qn^2 + q_rst2^2)
let dr_rst2 = 20 * log10(isat / (qn_rst2 / tint))

let vn_uv = vn_out * 1e6
let cpd_pf = cpd * 1e12
let cinn_pf = cinn * 1e12
let q_ota_ac = q_ota * 1e18
let q_ktc_ac = q_ktc * 1e18
let q_rst2_ac = q_rst2 * 1e18
let isat_ua = isat * 1e6
echo "vn_out_uv = $&vn_uv"
echo "cpd_pf = $&cpd_pf"
echo "cinn_pf = $&cinn_pf"
echo "q_ota_ac = $&q_ota_ac"
echo "q_ktc_ac = $&q_ktc_ac"
echo "q_rst2_ac = $&q_rst2_ac"
echo "isat_ua = $&isat_ua"
echo "dr_db = $&dr"
echo "dr_rst2_db = $&dr_rst2"
rusage time
.endc
.end
