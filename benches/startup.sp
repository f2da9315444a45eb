xcp5 start-up bench: a cold pump at 5 stages, TEG of {vdd} through 50 ohm and its sine clocks switched on together, 1 uA and 20 pF
.param load=1u cout=20p teg=50 step=0.8n chunks=40 rise=10n
xdut vin clk1 clk2 s3 s4 s5 s3_b s4_b s5_b vout v5 0 xcp5
vteg teg 0 pwl(0 0 {rise} {vdd})
rteg teg vin {teg}

* Clock 1 starts at 0 V and clock 2 at its top, so both ramp in over the TEG's rise to
* keep every node at 0 V at the start.
bclk1 clk1 0 v={vdd} * (1 - cos(2 * pi * 100meg * time)) * min(time / {rise}, 1)
bclk2 clk2 0 v={vdd} * (1 + cos(2 * pi * 100meg * time)) * min(time / {rise}, 1)

* tap 5 selected, referred to v5, as in the load bench
es3 s3 0 v5 0 0
es4 s4 0 v5 0 0
es5 s5 0 v5 0 1
es3b s3_b 0 v5 0 1
es4b s4_b 0 v5 0 1
es5b s5_b 0 v5 0 0

iload vout 0 {load}
cload vout 0 {cout}

.csparam chunks={chunks}
.csparam step={step}

.control
set num_threads=1
save v(vout)
let spacing = 2u
let window = 100n
let limit = 1m
let floor = 50u
let samples = vector(chunks + 1) * 0
let n = 0
let converged = 0
* the first sample is the run's first 100 ns, the later ones 2 us apart, so a run that
* starts at its level meets the estimator's four samples at 6.1 us
let tnext = window
let tstop = (chunks + 1) * spacing
stop when time > $&tnext
tran $&step $&tstop 0 $&step uic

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

* a pump still rising at the end of its window prints its last reading and a failing drift
if converged = -1
  let estimate = unsettled
end
let level = samples[n]
let drift = estimate * 1000
let settled = tnext * 1e6
echo "vout = $&level"
echo "drift = $&drift"
echo "settled_us = $&settled"
.endc
.end
