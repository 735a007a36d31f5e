* Charge gain at out and peaking time at shout, at the trim code nearest 1 us
.param cdet=1p ileak=100p
.param trim0=0 trim1=0 charge=10f

Vsupply vdd 0 {vdd}
Vground vss 0 0
Xdut vdd vss in out fb shout tp0 tp1 csa
Vfeedback out fb 0
Cload shout vss 100f

Cdet in vss {cdet}
Vdetector in cathode 0
Ddetector vss cathode detector
.model detector d is={ileak} eg=0 xti=0

* Trim code tp0 + 2*tp1
Vtrim0 tp0 vss {trim0*vdd}
Vtrim1 tp1 vss {trim1*vdd}

* Hit at 0.5 us. The flat top is 0.9 ns so that, with its 100 ps edges, the pulse carries exactly Q.
* Edges of 10 ps stopped a mismatch sample's transient with too small a timestep at the hit.
Iinject in vss pulse(0 {charge/1n} 0.5u 100p 100p 0.9n 1)

* Mf carries picoamperes, so the current tolerance sits below its leakage
.options reltol=1e-4 abstol=1e-14 chgtol=1e-18

* Newton's first guess for in and out, and room for it to converge. Without them the .op can fall back
* to a pseudo-transient that stops with out at vdd, where Mf's slow discharge looks settled.
.nodeset v(in)=0.57 v(out)=0.57
.options itl1=500

.control
let hit = 0.5u
let target = 1u
let best = 1
let trim_code = -1

* Trim search: the code whose peaking times at 10 fC and 200 fC lie nearest 1 us, by the worse of the two,
* because the edge of out at full scale moves the peak later by about a trim step
foreach code 0 1 2 3
  let bit1 = floor($code / 2)
  let bit0 = $code - 2 * bit1
  alterparam trim0 = $&bit0
  alterparam trim1 = $&bit1
  let valid = 1
  let worst = 0
  foreach hit_charge 10f 200f
    alterparam charge = $hit_charge
    reset
    tran 1n 6u 0 5n

    * A failed meas keeps the last run's value, so each starts from a sentinel
    let search_rest = -1
    let search_low = -1
    let search_at = -1
    let search_back = -1
    meas tran search_rest find v(shout) at=$&hit
    meas tran search_low min v(shout) from=$&hit to=6u
    meas tran search_at min_at v(shout) from=$&hit to=6u
    let depth = search_rest - search_low
    let half = search_rest - depth / 2
    let delay = search_at - hit
    let measured = (search_rest ne -1) & (search_low ne -1) & (search_at ne -1)

    if measured = 0
      echo "trim: trim code $code skipped at $hit_charge, its peak could not be measured"
      let valid = 0
    else
      if depth lt 5m
        echo "trim: trim code $code skipped at $hit_charge, no pulse at shout"
        let valid = 0
      else
        if delay lt 10n
          echo "trim: trim code $code skipped at $hit_charge, its peak lies at the start of the window"
          let valid = 0
        else
          * Fails if shout has not come back halfway by 6 us, in which case its least value is no peak
          meas tran search_back when v(shout)=$&half rise=1 from=$&search_at to=6u
          if search_back = -1
            echo "trim: trim code $code skipped at $hit_charge, its peak lies at the end of the window"
            let valid = 0
          else
            let peak_us = delay * 1e6
            echo "search_code{$code}_{$hit_charge}_us = $&peak_us"
            let distance = abs(delay - target)
            if distance gt worst
              let worst = distance
            end
          end
        end
      end
    end
  end
  if valid = 1
    if worst lt best
      let best = worst
      let trim_code = $code
    end
  end
end

if trim_code lt 0
  echo "charge: no trim code gave a peak, so no peaking time is printed"
else
  print trim_code
  let bit1 = floor(trim_code / 2)
  let bit0 = trim_code - 2 * bit1
  alterparam trim0 = $&bit0
  alterparam trim1 = $&bit1

  * Gain and peaking time at 10 fC
  alterparam charge = 10f
  reset
  tran 1n 6u 0 5n
  let ileak_a = i(vdetector)[0]
  print ileak_a
  * The step of out taken back to the hit from two later points, past the edge's overshoot, along
  * the exponential decay through Mf
  meas tran small_rest find v(out) at=$&hit
  let first_time = hit + 0.5u
  let second_time = hit + 1u
  meas tran small_first find v(out) at=$&first_time
  meas tran small_second find v(out) at=$&second_time
  let first = small_first - small_rest
  let second = small_second - small_rest
  let gain_mv_fc = first * (first / second) / 10f * 1e-12
  print gain_mv_fc
  meas tran small_at min_at v(shout) from=$&hit to=6u
  let tpeak_us = (small_at - hit) * 1e6
  print tpeak_us

  * Peaking time, edge and shaper swing at 200 fC
  alterparam charge = 200f
  reset
  tran 1n 6u 0 5n
  meas tran large_at min_at v(shout) from=$&hit to=6u
  let tpeak_us = (large_at - hit) * 1e6
  print tpeak_us
  meas tran large_rest find v(out) at=$&hit
  meas tran large_top max v(out) from=$&hit to=3.5u
  let low = large_rest + 0.1 * (large_top - large_rest)
  let high = large_rest + 0.9 * (large_top - large_rest)
  meas tran t10 when v(out)=$&low rise=1 from=$&hit
  meas tran t90 when v(out)=$&high rise=1 from=$&hit
  let rise_ns = (t90 - t10) * 1e9
  print rise_ns
  meas tran so_least min v(xdut.xshaper.so) from=$&hit to=6u
  let so_low_v = so_least
  print so_low_v
end
.endc
.end
