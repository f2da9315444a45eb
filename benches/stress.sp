xcp5 stress bench: TEG of {vdd} through 50 ohm, 10 uA at tap 3, then at tap 5, then at tap 3 again
.param load=10u cout=20p teg=50 step=0.4n start=0.8 gate=1.4 settle=10u dwell=12u slew=10n
xdut vin clk1 clk2 s3 s4 s5 s3_b s4_b s5_b vout v5 0 xcp5
vteg teg 0 {vdd}
rteg teg vin {teg}
vclk1 clk1 0 sin({vdd} {vdd} 100meg 0 0 0)
vclk2 clk2 0 sin({vdd} {vdd} 100meg 0 0 180)

* tap 3 until settle, tap 5 for dwell, then tap 3 again, with select edges of slew
vtrim trim 0 pwl(0 0 {settle} 0 {settle + slew} 1 {settle + dwell} 1 {settle + dwell + slew} 0)
bs3 s3 0 v=v(v5) * (1 - v(trim))
bs4 s4 0 v=0
bs5 s5 0 v=v(v5) * v(trim)
bs3b s3_b 0 v=v(v5) * v(trim)
bs4b s4_b 0 v=v(v5)
bs5b s5_b 0 v=v(v5) * (1 - v(trim))

iload vout 0 {load}
cload vout 0 {cout}

* start values as in the load bench, with tap 3 selected
.ic v(xdut.v1)={vdd*(1+1*start)} v(xdut.v2)={vdd*(1+2*start)} v(xdut.v3)={vdd*(1+3*start)}
+ v(xdut.v4)={vdd*(1+4*start)} v(v5)={vdd*(1+5*start)} v(vout)={vdd*(1+3*start)}
+ v(xdut.ga1)={vdd*(1-0.8)} v(xdut.gb1)={vdd*(1-0.8)}
+ v(xdut.ga2)={vdd*(1+1*gate-0.8)} v(xdut.gb2)={vdd*(1+1*gate-0.8)}
+ v(xdut.ga3)={vdd*(1+2*gate-0.8)} v(xdut.gb3)={vdd*(1+2*gate-0.8)}
+ v(xdut.ga4)={vdd*(1+3*gate-0.8)} v(xdut.gb4)={vdd*(1+3*gate-0.8)}
+ v(xdut.ga5)={vdd*(1+4*gate-0.8)} v(xdut.gb5)={vdd*(1+4*gate-0.8)}

.csparam step={step}
.csparam tstop={settle + 2 * dwell}

.control
set num_threads=1
* the nets on the pump's devices only, which keeps the raw file to a few tens of megabytes
save v(vin) v(clk1) v(clk2) v(s3) v(s4) v(s5) v(s3_b) v(s4_b) v(s5_b) v(vout) v(v5) v(xdut.v1)
save v(xdut.v2) v(xdut.v3) v(xdut.v4) v(xdut.a1) v(xdut.b1) v(xdut.ga1) v(xdut.gb1) v(xdut.a2)
save v(xdut.b2) v(xdut.ga2) v(xdut.gb2) v(xdut.a3) v(xdut.b3) v(xdut.ga3) v(xdut.gb3) v(xdut.a4)
save v(xdut.b4) v(xdut.ga4) v(xdut.gb4) v(xdut.a5) v(xdut.b5) v(xdut.ga5) v(xdut.gb5)
tran $&step $&tstop 0 $&step
set filetype=ascii
write stress.raw
echo "stress_run = 1"
.endc
.end
