xcp5 steps bench: TEG of {vdd} through 50 ohm, fixed sine clocks, 1 uA and 20 pF at 5, then 4, then 3 stages
.param load=1u cout=20p teg=50 step=0.9n chunks=40 slew=10n tap=5
* the pump at 5 stages, with the selects that the control script moves
.include trimmed.inc

.csparam chunks={chunks}
.csparam step={step}
.csparam slew={slew}

.control
set num_threads=1
.include start.inc
if found = 1
  reset
end
save v(vout) v(v5) v(xdut.v1) v(xdut.v2) v(xdut.v3) v(xdut.v4)
save v(xdut.a1) v(xdut.b1) v(xdut.a2) v(xdut.b2) v(xdut.a3) v(xdut.b3) v(xdut.a4) v(xdut.b4) v(xdut.a5) v(xdut.b5)
save v(xdut.ga1) v(xdut.gb1) v(xdut.ga2) v(xdut.gb2) v(xdut.ga3) v(xdut.gb3) v(xdut.ga4) v(xdut.gb4) v(xdut.ga5) v(xdut.gb5)
let spacing = 2u
let window = 100n
let limit = 1m
let floor = 50u
let levels = vector(3) * 0
let estimates = vector(3) * 0
let ends = vector(3) * 0
let samples = vector(chunks + 1) * 0
* The run starts from the start table's row at 5 stages. The first sample is the run's
* first 100 ns, the later ones 2 us apart, so a run that starts at its level meets the
* estimator's four samples at 6.1 us.
let tnext = window
let tstop = 3 * (chunks + 1) * spacing
stop when time > $&tnext
tran $&step $&tstop 0 $&step

* each plateau runs in 2 us chunks until the tail estimate holds, then the tap moves down
let plateau = 0
while plateau < 3
  let n = 0
  let converged = 0
  let reference = 0
  while converged = 0
    let tfrom = tnext - window
    let shifted = v(vout) - reference
    meas tran offset avg shifted from=$&tfrom to=$&tnext
    let samples[n] = reference + offset
    let reference = samples[n]
    .include tail.inc
    if converged = 0
      if n >= chunks - 1
        let converged = -1
        let estimate = unsettled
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
  let levels[plateau] = samples[n]
  if plateau = 0
    .include record.inc
  end
  let estimates[plateau] = estimate
  let ends[plateau] = tnext
  let plateau = plateau + 1
  if plateau < 3
    let tedge = tnext + slew
    if plateau = 1
      alter @vtap5[pwl] = [ 0 1 $&tnext 1 $&tedge 0 1 0 ]
      alter @vtap4[pwl] = [ 0 0 $&tnext 0 $&tedge 1 1 1 ]
    else
      alter @vtap4[pwl] = [ 0 1 $&tnext 1 $&tedge 0 1 0 ]
      alter @vtap3[pwl] = [ 0 0 $&tnext 0 $&tedge 1 1 1 ]
    end
    let tnext = tnext + spacing
    delete all
    stop when time > $&tnext
    resume
  end
end

let vout5 = levels[0]
let vout4 = levels[1]
let vout3 = levels[2]
let d54 = vout5 - vout4
let d43 = vout4 - vout3
let drift = vecmax(estimates) * 1000
let end5 = ends[0] * 1e6
let end4 = ends[1] * 1e6
let end3 = ends[2] * 1e6
echo "vout5 = $&vout5"
echo "vout4 = $&vout4"
echo "vout3 = $&vout3"
echo "d54 = $&d54"
echo "d43 = $&d43"
echo "drift = $&drift"
echo "end5_us = $&end5"
echo "end4_us = $&end4"
echo "end3_us = $&end3"
.endc
.end
