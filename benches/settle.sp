xcp5 settle bench: TEG of {vdd} through 50 ohm, fixed sine clocks, 1 uA and 20 pF, trimmed from 5 to 3 stages and back
.param load=1u cout=20p teg=50 step=0.9n chunks=40 segment=75u slew=10n tap=5
* the pump at 5 stages, with the selects that the control script moves
.include trimmed.inc

.csparam chunks={chunks}
.csparam step={step}
.csparam slew={slew}
.csparam segment={segment}

.control
set num_threads=1
.include start.inc
if found = 1
  reset
end
save v(vout) v(v5)
let spacing = 2u
let window = 100n
let floor = 50u
let band = 0.02
let samples = vector(chunks + 1) * 0
let levels = vector(3) * 0
let estimates = vector(3) * 0
let switches = vector(3) * 0
let ends = vector(3) * 0
let failed = vector(3) * 0
* the first sample is the run's first 100 ns, the later ones 2 us apart, so a run that
* starts at its level meets the estimator's four samples at 6.1 us
let tnext = window
let tstop = (chunks + 1) * spacing + 2 * segment + 4 * spacing
stop when time > $&tnext
tran $&step $&tstop 0 $&step

* Part 0 converges at 5 stages to the drift limit. Parts 1 and 2 follow the trims to 3
* stages and back, each until its estimate is under a tenth of the band's half-width and
* under the drift limit, or under the noise floor, or until the 75 us after its switch
* run out. A tenth of the band's half-width of a 0.6 V step is 1.2 mV, over the limit.
let part = 0
while part < 3
  let n = 0
  let converged = 0
  let reference = 0
  let limit = 1m
  while converged = 0
    let tfrom = tnext - window
    let shifted = v(vout) - reference
    meas tran offset avg shifted from=$&tfrom to=$&tnext
    let samples[n] = reference + offset
    let reference = samples[n]
    if part > 0
      let limit = band / 10 * abs(samples[n] - levels[part - 1])
      if limit > 1m
        let limit = 1m
      end
    end
    .include tail.inc
    if converged = 0
      if part = 0
        if n >= chunks - 1
          let converged = -1
        end
      else
        if tnext + spacing - switches[part] > segment
          let converged = -1
        end
      end
    end
    if converged = 0
      let n = n + 1
      let tnext = tnext + spacing
      delete all
      stop when time > $&tnext
      resume
    end
  end
  let failed[part] = 0
  if converged = -1
    let estimate = unsettled
    let remaining = 0
    let failed[part] = 1
  end
  let levels[part] = samples[n] + remaining
  let estimates[part] = estimate
  let ends[part] = tnext
  let part = part + 1
  if part < 3
    let switches[part] = tnext
    let tedge = tnext + slew
    if part = 1
      alter @vtap5[pwl] = [ 0 1 $&tnext 1 $&tedge 0 1 0 ]
      alter @vtap3[pwl] = [ 0 0 $&tnext 0 $&tedge 1 1 1 ]
    else
      alter @vtap3[pwl] = [ 0 1 $&tnext 1 $&tedge 0 1 0 ]
      alter @vtap5[pwl] = [ 0 0 $&tnext 0 $&tedge 1 1 1 ]
    end
    let tnext = tnext + spacing
    delete all
    stop when time > $&tnext
    resume
  end
end

* t_settle of a part is the last time after its switch at which vout lies outside the band
let times = vector(3) * 0
let part = 1
while part < 3
  let final = levels[part]
  let half = band * abs(final - levels[part - 1]) - estimates[part]
  let outside = abs(v(vout) - final) gt half
  let during = (time gt switches[part]) * (time le ends[part])
  let times[part] = vecmax(time * outside * during) - switches[part]
  if times[part] < 0
    let times[part] = 0
  end
  * a part that ran out unconverged, or left the band in its last chunk, never settled
  if switches[part] + times[part] > ends[part] - spacing
    let failed[part] = 1
  end
  if failed[part] = 1
    let times[part] = segment
  end
  let part = part + 1
end

let t_down = times[1] * 1e6
let t_up = times[2] * 1e6
let t_settle = vecmax(times) * 1e6
let drift = vecmax(estimates) * 1000
let vout5 = levels[0]
let vout3 = levels[1]
let vout5_again = levels[2]
echo "t_settle = $&t_settle"
echo "t_down = $&t_down"
echo "t_up = $&t_up"
echo "drift = $&drift"
echo "vout5 = $&vout5"
echo "vout3 = $&vout3"
echo "vout5_again = $&vout5_again"
.endc
.end
