xcp5 start-up bench: a cold pump at 5 stages, TEG of {vdd} through 50 ohm and its sine clocks switched on together, 1 uA and 20 pF
.param load=1u cout=20p teg=50 step=0.9n span=80u target=0.75 rise=10n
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

.csparam step={step}
.csparam span={span}
.csparam target={target}

* The first time vout passes the row's 0.75 V, 100 ns windows begin, one after another,
* and the run stops at the first whose average passes too, so that a ripple peak over
* 0.75 V is no start. It prints vout averaged over that window and the window's start as
* t_start in us. A pump whose windows never pass runs the whole span and prints vout
* averaged over its last 100 ns.
.control
set num_threads=1
save v(vout)
let window = 100n
let passed = 0
stop when v(vout) > $&target
tran $&step $&span 0 $&step uic
let last = length(time) - 1
if v(vout)[last] > target
  let tfrom = time[last]
  while passed = 0
    let tnext = tfrom + window
    if tnext > span
      let passed = -1
    else
      delete all
      stop when time > $&tnext
      resume
      meas tran level avg v(vout) from=$&tfrom to=$&tnext
      if level >= target
        let passed = 1
      else
        let tfrom = tnext
      end
    end
  end
  if passed = -1
    delete all
    resume
  end
end
if passed = 1
  let t_start = tfrom * 1e6
  echo "vout = $&level"
  echo "t_start = $&t_start"
else
  let tfrom = span - window
  meas tran level avg v(vout) from=$&tfrom to=$&span
  echo "vout = $&level"
end
.endc
.end
