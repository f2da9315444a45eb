* The run's state at the end of its last window, where both clocks are back at their
* starting phase, as one line of start.txt in the run folder: the tap, load and TEG
* voltage, whether the run converged (1) or not (-1), its remaining error and its level
* in volts, then v1 to v5, vout, a1, b1 to a5, b5 and ga1, gb1 to ga5, gb5. make
* start-table reads these lines into the start table.
let record_level = samples[n]
meas tran record_v1 find v(xdut.v1) at=$&tnext
meas tran record_v2 find v(xdut.v2) at=$&tnext
meas tran record_v3 find v(xdut.v3) at=$&tnext
meas tran record_v4 find v(xdut.v4) at=$&tnext
meas tran record_v5 find v(v5) at=$&tnext
meas tran record_vout find v(vout) at=$&tnext
meas tran record_a1 find v(xdut.a1) at=$&tnext
meas tran record_b1 find v(xdut.b1) at=$&tnext
meas tran record_a2 find v(xdut.a2) at=$&tnext
meas tran record_b2 find v(xdut.b2) at=$&tnext
meas tran record_a3 find v(xdut.a3) at=$&tnext
meas tran record_b3 find v(xdut.b3) at=$&tnext
meas tran record_a4 find v(xdut.a4) at=$&tnext
meas tran record_b4 find v(xdut.b4) at=$&tnext
meas tran record_a5 find v(xdut.a5) at=$&tnext
meas tran record_b5 find v(xdut.b5) at=$&tnext
meas tran record_ga1 find v(xdut.ga1) at=$&tnext
meas tran record_gb1 find v(xdut.gb1) at=$&tnext
meas tran record_ga2 find v(xdut.ga2) at=$&tnext
meas tran record_gb2 find v(xdut.gb2) at=$&tnext
meas tran record_ga3 find v(xdut.ga3) at=$&tnext
meas tran record_gb3 find v(xdut.gb3) at=$&tnext
meas tran record_ga4 find v(xdut.ga4) at=$&tnext
meas tran record_gb4 find v(xdut.gb4) at=$&tnext
meas tran record_ga5 find v(xdut.ga5) at=$&tnext
meas tran record_gb5 find v(xdut.gb5) at=$&tnext
echo "$&tap $&iout $&vteg $&converged $&estimate $&record_level $&record_v1 $&record_v2 $&record_v3 $&record_v4 $&record_v5 $&record_vout $&record_a1 $&record_b1 $&record_a2 $&record_b2 $&record_a3 $&record_b3 $&record_a4 $&record_b4 $&record_a5 $&record_b5 $&record_ga1 $&record_gb1 $&record_ga2 $&record_gb2 $&record_ga3 $&record_gb3 $&record_ga4 $&record_gb4 $&record_ga5 $&record_gb5" >> start.txt
