xcp5 load bench: TEG of {vdd} through 50 ohm, fixed sine clocks, {stages} stages, current sink and 20 pF
.param load=10u cout=20p teg=50 step=0.9n chunks=50 tap={stages}
xdut vin clk1 clk2 s3 s4 s5 s3_b s4_b s5_b vout v5 0 xcp5
vteg teg 0 {vdd}
rteg teg vin {teg}
vclk1 clk1 0 sin({vdd} {vdd} 100meg 0 0 0)
vclk2 clk2 0 sin({vdd} {vdd} 100meg 0 0 180)

* selects referred to v5, one-hot
es3 s3 0 v5 0 {stages == 3 ? 1 : 0}
es4 s4 0 v5 0 {stages == 4 ? 1 : 0}
es5 s5 0 v5 0 {stages == 5 ? 1 : 0}
es3b s3_b 0 v5 0 {stages == 3 ? 0 : 1}
es4b s4_b 0 v5 0 {stages == 4 ? 0 : 1}
es5b s5_b 0 v5 0 {stages == 5 ? 0 : 1}

iload vout 0 {load}
cload vout 0 {cout}

.include initial.inc

.csparam chunks={chunks}
.csparam step={step}

.control
set num_threads=1
.include start.inc
if found = 1
  reset
end
save v(vout) v(vin) v(xdut.v1) v(xdut.v2) v(xdut.v3) v(xdut.v4) v(v5) i(vteg) v(clk1) i(vclk1) v(clk2) i(vclk2)
save v(xdut.a1) v(xdut.b1) v(xdut.a2) v(xdut.b2) v(xdut.a3) v(xdut.b3) v(xdut.a4) v(xdut.b4) v(xdut.a5) v(xdut.b5)
save v(xdut.ga1) v(xdut.gb1) v(xdut.ga2) v(xdut.gb2) v(xdut.ga3) v(xdut.gb3) v(xdut.ga4) v(xdut.gb4) v(xdut.ga5) v(xdut.gb5)
let spacing = 2u
let window = 100n
let limit = 1m
let floor = 50u
let samples = vector(chunks + 1) * 0
let n = 0
let converged = 0
let estimate = 0
* the first sample is the run's first 100 ns, the later ones 2 us apart, so a run that
* starts at its level meets the estimator's four samples at 6.1 us
let tnext = window
let tstop = (chunks + 1) * spacing
stop when time > $&tnext
tran $&step $&tstop 0 $&step

* Period-averaged output every 2 us until the tail estimate holds. meas prints and keeps
* seven digits, so each sample is read as an offset from the one before, which keeps
* the changes exact to a fraction of a microvolt.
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

* an unconverged run prints a failing drift
if converged = -1
  let estimate = unsettled
end

let tfrom = tnext - window
let level = samples[n]
meas tran high max v(vout) from=$&tfrom to=$&tnext
meas tran low min v(vout) from=$&tfrom to=$&tnext
meas tran iin avg i(vteg) from=$&tfrom to=$&tnext
let power1 = v(clk1) * i(vclk1)
let power2 = v(clk2) * i(vclk2)
meas tran clock1 avg power1 from=$&tfrom to=$&tnext
meas tran clock2 avg power2 from=$&tfrom to=$&tnext
meas tran node0 avg v(vin) from=$&tfrom to=$&tnext
meas tran node1 avg v(xdut.v1) from=$&tfrom to=$&tnext
meas tran node2 avg v(xdut.v2) from=$&tfrom to=$&tnext
meas tran node3 avg v(xdut.v3) from=$&tfrom to=$&tnext
meas tran node4 avg v(xdut.v4) from=$&tfrom to=$&tnext
meas tran node5 avg v(v5) from=$&tfrom to=$&tnext
let pclk = -(clock1 + clock2)
let pin = -vteg * iin
let ripple = (high - low) * 1000
let efficiency = 100 * level * iout / (pin + pclk)
let drift = estimate * 1000
let settled = tnext * 1e6
echo "vout = $&level"
echo "ripple = $&ripple"
echo "efficiency = $&efficiency"
echo "drift = $&drift"
let pclk_uw = pclk * 1e6
echo "pclk_uw = $&pclk_uw"
echo "v0 = $&node0"
echo "v1 = $&node1"
echo "v2 = $&node2"
echo "v3 = $&node3"
echo "v4 = $&node4"
echo "v5 = $&node5"
echo "settled_us = $&settled"
.include record.inc

* the stage nodes over the window and two periods before it, cut out of the run for
* the branch-balance check that the bench's post script runs
let cut-tstart = tfrom - 20n
cutout v(xdut.v1) v(xdut.v2) v(xdut.v3) v(xdut.v4) v(v5) v(vout)
set filetype=ascii
write balance.raw v(xdut.v1) v(xdut.v2) v(xdut.v3) v(xdut.v4) v(v5) v(vout)
.endc
.end
