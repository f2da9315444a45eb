* The nodes start below the converged state at the tap, each stage gaining start times
* vdd, each top plate midway across its stage, and each boost node mid-swing under a
* clamp at its stage input, with the stage inputs at gate times vdd a stage, because a
* cold clamp takes tens of microseconds to lift a boost node that starts low. A row of
* the start table replaces these values through alterparam.
.param start=0.8 gate=1.4
.param start_v1={vdd*(1+1*start)} start_v2={vdd*(1+2*start)} start_v3={vdd*(1+3*start)}
+ start_v4={vdd*(1+4*start)} start_v5={vdd*(1+5*start)} start_vout={vdd*(1+tap*start)}
+ start_a1={vdd*(1+0.5*start)} start_b1={vdd*(1+0.5*start)} start_a2={vdd*(1+1.5*start)} start_b2={vdd*(1+1.5*start)}
+ start_a3={vdd*(1+2.5*start)} start_b3={vdd*(1+2.5*start)} start_a4={vdd*(1+3.5*start)} start_b4={vdd*(1+3.5*start)}
+ start_a5={vdd*(1+4.5*start)} start_b5={vdd*(1+4.5*start)}
+ start_ga1={vdd*(1-0.8)} start_gb1={vdd*(1-0.8)}
+ start_ga2={vdd*(1+1*gate-0.8)} start_gb2={vdd*(1+1*gate-0.8)}
+ start_ga3={vdd*(1+2*gate-0.8)} start_gb3={vdd*(1+2*gate-0.8)}
+ start_ga4={vdd*(1+3*gate-0.8)} start_gb4={vdd*(1+3*gate-0.8)}
+ start_ga5={vdd*(1+4*gate-0.8)} start_gb5={vdd*(1+4*gate-0.8)}
.ic v(xdut.v1)={start_v1} v(xdut.v2)={start_v2} v(xdut.v3)={start_v3} v(xdut.v4)={start_v4}
+ v(v5)={start_v5} v(vout)={start_vout}
+ v(xdut.a1)={start_a1} v(xdut.b1)={start_b1} v(xdut.a2)={start_a2} v(xdut.b2)={start_b2}
+ v(xdut.a3)={start_a3} v(xdut.b3)={start_b3} v(xdut.a4)={start_a4} v(xdut.b4)={start_b4}
+ v(xdut.a5)={start_a5} v(xdut.b5)={start_b5}
+ v(xdut.ga1)={start_ga1} v(xdut.gb1)={start_gb1} v(xdut.ga2)={start_ga2} v(xdut.gb2)={start_gb2}
+ v(xdut.ga3)={start_ga3} v(xdut.gb3)={start_gb3} v(xdut.ga4)={start_ga4} v(xdut.gb4)={start_gb4}
+ v(xdut.ga5)={start_ga5} v(xdut.gb5)={start_gb5}

* the process, tap, load and TEG voltage by which the control script finds the table's row
.csparam thin_oxide={sw_tox_lv_corner}
.csparam tap={tap}
.csparam iout={load}
.csparam vteg={vdd}
