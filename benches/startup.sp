ota start-up from a supply ramp

.param vref=0.4 tramp=1u
vsup vs 0 pwl(0 0 {tramp} {vdd})
rsup vs vdd 20
vr r 0 {vref}
rr r inp 20
x1 vdd 0 inp out out nbias ota
cl out 0 1.9p
cnb nbias 0 30f

.control
tran 5n 21u
let isup = -i(vsup)
let vnb = v(nbias)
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
.endc
.end
