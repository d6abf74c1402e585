core start-up from a supply ramp, in reset as at a line's start

.param vref=0.4 tramp=1u
vsup vs 0 pwl(0 0 {tramp} {vdd})
rsup vs vdd 20
vr r 0 {vref}
rr r vref 20

* reset phases high, following the supply as logic does
rrst vdd rsth 200
x1 vdd 0 vref pd inn cr rsth rsth rsth out out ref cmpo core

* photodiode, cint of the bank, next stage, comparator reference and load
cpd pd 0 0.5p
cint pd cr 0.2p
cl out 0 1p
vt t 0 0.6
rt t ref 6k
cc cmpo 0 5f

.control
save i(vsup) v(x1.nbias)
tran 5n 21u
let isup = -i(vsup)
let vnb = v(x1.nbias)
linearize isup vnb
let n = length(isup)
let itail = isup[n - 201, n - 1]
let vtail = vnb[n - 201, n - 1]
let ifin = mean(itail)
let vfin = mean(vtail)
let fail = 0

* a core stuck at zero leaves nbias near ground, while the rest of the ota may still draw current
if vfin < 0.5
  let fail = 1
end
if vecmax(itail) - vecmin(itail) > 0.005 * ifin
  let fail = 1
end

* settled: supply current within 2 %, and nbias within 2.5 mV (2 % of the reference current at gm/id = 8)
let off = (abs(isup - ifin) gt 0.02 * ifin) + (abs(vnb - vfin) gt 2.5e-3)
let tlast = vecmax((off gt 0) * time)
let t_us = (tlast - 1e-6) * 1e6
if t_us < 0
  let t_us = 0
end
echo "final supply current $&ifin A, nbias $&vfin V"
if fail = 0
  echo "t_us = $&t_us"
else
  echo "no start-up"
end
rusage time
.endc
.end
