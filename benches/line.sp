line: whole channel, one line at each test current
.include $ROOT/spice/channel.spice
.include $ROOT/benches/fixture.spice
.param hold_rise=2140n
* klu: about a fifth less ngspice time than the default solver here, the same output to a few uV
.options klu

.control
save v(out) v(seg0) v(seg1) v(seg2)

* test currents: mid-segment in the extended range, then one linear
compose current values 10e-9 50e-9 170e-9 530e-9 1.61e-6 60e-9
compose extended values 1 1 1 1 1 0
compose expect values 0 1 2 3 4 0
compose segment_of values 0 1 3 2 (-1) (-1) 4 (-1)

* nominal polyline: Cint, the bank, the taps
let cint = 0.2e-12
compose cbank values 0 0.4e-12 1.2e-12 3.6e-12 10.8e-12
compose tap values 0.4 0.6 0.8 1.0 1.2 1.4
let vref_nom = 0.4
let tint = 2e-6
let fs_ext = 0.04e-12 * (1 + 3 + 9 + 27 + 81) / tint
let fs_lin = cint * 1.0 / tint

let vsupply = @vsup[dc]
let worst = 0
let misses = 0
let i = 0
foreach tag 10n 50n 170n 530n 1610n 60n_linear
  let inow = current[i]
  alter ipd dc = inow
  if extended[i] gt 0.5
    alter vrange_s dc = vsupply
  else
    alter vrange_s dc = 0
  end
  * 1 ns steps at most: each test current at tt reads within 0.1 mV of 0.5 ns steps
  tran 0.5n 2.3u 0 1n
  * the datasheet's line curve: the 1.61 uA line's output and code, into the run folder
  if inow gt 1.6e-6
    wrdata line_1610n.txt v(out) v(seg0) v(seg1) v(seg2)
  end
  let npts = length(v(out))
  let vo = v(out)[npts-1]
  let half = vsupply / 2
  let code = (v(seg0)[npts-1] gt half) + 2 * (v(seg1)[npts-1] gt half) + 4 * (v(seg2)[npts-1] gt half)

  * one bit a step: 000 001 011 010 110; any other code reads -1, a miss
  let seg = segment_of[code]

  * charge law with the nominal capacitors
  let ctot = cint
  let qpre = 0
  let nseg = seg
  if nseg gt 4
    let nseg = 4
  end
  let k = 1
  while k le nseg
    let ctot = ctot + cbank[k]
    let qpre = qpre + cbank[k] * (tap[k] - vref_nom)
    let k = k + 1
  end
  let irec = (ctot * (vo - vref_nom) - qpre) / tint
  if extended[i] gt 0.5
    let err = 100 * abs(irec - inow) / fs_ext
  else
    let err = 100 * abs(irec - inow) / fs_lin
  end
  if err gt worst
    let worst = err
  end

  * segment and output window: between its taps, or Vref to 1.4 V in the linear range
  if seg ne expect[i]
    let misses = misses + 1
  else
    let lo = tap[0]
    let hi = tap[5]
    if extended[i] gt 0.5
      let lo = tap[seg]
      let hi = tap[seg + 1]
    end
    if vo lt lo | vo gt hi
      let misses = misses + 1
    end
  end

  echo "vout_$tag = $&vo"
  echo "seg_$tag = $&seg"
  echo "err_$tag = $&err"
  destroy all
  let i = i + 1
end

echo "err_fs_pct = $&worst"
echo "seg_errors = $&misses"
rusage time
.endc
.end
