ideal five-stage dual-branch pump for the hand model's output resistance and clock power
.param load=20u c=5p cp=0.5p cnode=10f
vin v0 0 {vdd}
vclk1 clk1 0 pulse(0 {2*vdd} 0 0.2n 0.2n 4.8n 10n)
vclk2 clk2 0 pulse({2*vdd} 0 0 0.2n 0.2n 4.8n 10n)

* switch controls, high inside each clock's flat top and apart from each other
vhigh1 high1 0 pulse(0 1 0.4n 0.1n 0.1n 4.4n 10n)
vhigh2 high2 0 pulse(0 1 5.4n 0.1n 0.1n 4.4n 10n)

.subckt stage in out clk1 clk2 high1 high2
ca a clk1 {c}
cb b clk2 {c}
cpa a 0 {cp}
cpb b 0 {cp}
* each switch is a conductance of 1 S while its control is high and 1 nS otherwise
bcharge_a in a i=(v(high2) + 1e-9) * v(in, a)
bcharge_b in b i=(v(high1) + 1e-9) * v(in, b)
btransfer_a a out i=(v(high1) + 1e-9) * v(a, out)
btransfer_b b out i=(v(high2) + 1e-9) * v(b, out)
cout out 0 {cnode}
.ends stage

x1 v0 v1 clk1 clk2 high1 high2 stage
x2 v1 v2 clk1 clk2 high1 high2 stage
x3 v2 v3 clk1 clk2 high1 high2 stage
x4 v3 v4 clk1 clk2 high1 high2 stage
x5 v4 v5 clk1 clk2 high1 high2 stage
* the load ramps up so that the operating point at t = 0 has every switch open
iload v5 0 pwl(0 0 0.5u {load})
cload v5 0 20p

.control
set num_threads=1
tran 0.05n 3u 0 0.05n
meas tran level avg v(v5) from=2.9u to=3u
let power1 = v(clk1) * i(vclk1)
let power2 = v(clk2) * i(vclk2)
meas tran clock1 avg power1 from=2.9u to=3u
meas tran clock2 avg power2 from=2.9u to=3u
let pclk = -(clock1 + clock2)
echo "vout = $&level"
echo "pclk = $&pclk"
.endc
.end
