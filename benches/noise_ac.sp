noise_ac: .noise of the read and of the reset, Cint, C_x and the integration node, without the line fixture
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/channel.spice
.include @ROOT@/benches/supplies.spice

* references of the channel under test
vref_x  vref_xs  0 dc 0.4 ac 0
rref_x  vref_xs  vref_x 20
vrefc_x vrefc_xs 0 dc 0.4
rrefc_x vrefc_xs vrefc_x 20
vtop_x  vtop_xs  0 dc 1.4
rtop_x  vtop_xs  vtop_x 20

* one channel in segment 0, its reset switches set per analysis
xn vdd 0 vref_x vrefc_x vtop_x pdn innn outn outn cn_o rst1n rst2n rst3n
+ hi hi hi hi lo lo lo lo  lo lo lo lo hi hi hi hi  hi lo lo lo lo hi hi hi channel_analog
vrst1n rst1n_s 0 dc {vdd}
rrst1n rst1n_s rst1n 200
vrst2n rst2n_s 0 dc {vdd}
rrst2n rst2n_s rst2n 200
vrst3n rst3n_s 0 dc {vdd}
rrst3n rst3n_s rst3n 200
cpdn pdn 0 0.5p
cln outn 0 1p
* dc paths only: shorts for the operating point, open at every frequency read here
ldcn1 outn innn 1meg
ldcn2 pdn vrefc_x 1meg
iacp 0 pdn dc 0 ac 0

* the bank's Cint alone: pd driven, the current into cr read
vcint_p pdb 0 dc 0.4 ac 0
vcint_c crb 0 dc 0.4
xb vdd 0 pdb crb vrefc_x vrefc_x vrefc_x vrefc_x vrefc_x vrefc_x
+ hi hi hi hi lo lo lo lo  lo lo lo lo hi hi hi hi bank

btemp tsense 0 v = temper

* reference input for .noise; only the output noise is used
vnoise_in noise_in 0 dc 0 ac 1
rnoise_in noise_in 0 1k noisy=0

* operating point start: the channel in reset, each core's bias at its corner (linear in the supply
* between ss_cold and ff_hot); a bare start sends every op to gmin stepping or the transient fallback
.param dvdd={vdd - 1.8}
.nodeset v(outn)=0.4 v(innn)=0.4 v(pdn)=0.4
.nodeset v(xn.xcore.nbias)={0.794+0.04*dvdd}
.nodeset v(xn.xcore.xcmp_da)={1.441+1.66*dvdd}
.nodeset v(xn.xcore.xcmp_db)={1.027+1.34*dvdd}
.nodeset v(xn.xcore.xcmp_l)={0.721+0.13*dvdd}
.nodeset v(xn.xcore.xcmp_pb)={1.157+1.71*dvdd}
.nodeset v(xn.xcore.xcmp_pbm)={0.063+0.11*dvdd}
.nodeset v(xn.xcore.xcmp_r)={0.011+0.06*dvdd}
.nodeset v(xn.xcore.xcmp_s)={1.800+1.00*dvdd}
.nodeset v(xn.xcore.xcmp_tn)={0.065+0.17*dvdd}
.nodeset v(xn.xcore.xcmp_tp)={1.228-0.39*dvdd}
.nodeset v(xn.xcore.xota_f1)={0.362+0.47*dvdd}
.nodeset v(xn.xcore.xota_f2)={0.355+0.45*dvdd}
.nodeset v(xn.xcore.xota_m)={1.122+1.88*dvdd}
.nodeset v(xn.xcore.xota_n)={0.629+0.13*dvdd}
.nodeset v(xn.xcore.xota_ns)={0.134+0.21*dvdd}
.nodeset v(xn.xcore.xota_p)={1.179+1.57*dvdd}
.nodeset v(xn.xcore.xota_pb)={1.215+1.83*dvdd}
.nodeset v(xn.xcore.xota_s1)={0.142+0.23*dvdd}
.nodeset v(xn.xcore.xota_s2)={0.142+0.23*dvdd}
.nodeset v(xn.xcore.xota_sg)={0.831+0.14*dvdd}
.nodeset v(xn.xcore.xota_sr)={0.138+0.23*dvdd}
.nodeset v(xn.xcore.xota_su)={0.001+0.01*dvdd}
.nodeset v(xn.xcore.xota_tail)={0.889-0.92*dvdd}
.nodeset v(xn.xcore.xota_vbn)={1.255-0.34*dvdd}
.nodeset v(xn.xcore.xota_vbp)={0.759+2.61*dvdd}
.nodeset v(xn.xcore.xota_vcn)={0.892+0.15*dvdd}
.nodeset v(xn.xcore.xota_vm)={0.600-0.12*dvdd}
.nodeset v(xn.xcore.xota_vq)={1.234+1.76*dvdd}
.nodeset v(xn.xcore.xota_zn)={0.629+0.13*dvdd}
.nodeset v(xn.xcore.xota_zp)={1.179+1.57*dvdd}

.control
* results live in the constant plot, visible across analyses
let vn_read = 0
let vn_reset = 0
let cint = 0
let cx = 0
let cpd = 0
let kt = 0

* reset configuration: rst1, rst2 and rst3 closed, noise at inn from the read's band edge
noise v(innn) vnoise_in dec 20 250k 1g
let vn_reset = onoise_total
destroy all

* integrating on Cint alone: out's noise in segment 0
alter vrst1n dc = 0
alter vrst2n dc = 0
alter vrst3n dc = 0
noise v(outn) vnoise_in dec 20 250k 1g
let vn_read = onoise_total
destroy all

* Cint and C_x: the OTA's input driven through its reference with inn's charge held
save v(pdn) v(outn) i(vcint_c)
alter vref_x acmag = 1
alter vcint_p acmag = 1
* 100 kHz: the loop gain is still high and the dc paths are open
ac lin 1 100k 100k
let cint = abs(i(vcint_c)) / (2 * pi * real(frequency))
let cx = cint * abs(v(outn))
destroy all
alter vref_x acmag = 0
alter vcint_p acmag = 0

* integration-node capacitance as rst1 opens: rst3 still closed
alter vrst3n dc = @vsup[dc]
alter iacp acmag = 1
ac lin 1 1meg 1meg
let cpd = 1 / (2 * pi * real(frequency) * abs(v(pdn)))
destroy all
alter iacp acmag = 0

* the temperature as the models see it
delete all
save v(tsense)
op
let kt = 1.380649e-23 * (v(tsense) + 273.15)
let v_read_uv = vn_read * 1e6
let v_inn_reset_uv = vn_reset * 1e6
let cint_ff = cint * 1e15
let cx_ff = cx * 1e15
let cpd_pf = cpd * 1e12
let kt_zj = kt * 1e21
echo "v_read_uv = $&v_read_uv"
echo "v_inn_reset_uv = $&v_inn_reset_uv"
echo "cint_ff = $&cint_ff"
echo "cx_ff = $&cx_ff"
echo "cpd_pf = $&cpd_pf"
echo "kt_zj = $&kt_zj"
rusage time
.endc
.end
