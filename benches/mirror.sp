mirror bench: the 1:4 pfet_01v8_lvt mirror from a 10 uA reference, its output held at the reference's drain voltage
.param iref=10u
xdut reference output vdd vdd mirror_pfet_01v8_lvt_w4_l0p35_f2_r4_d1
vdd vdd 0 {vdd}
vreference reference sink 0
ireference sink 0 {iref}
* the output follows the reference's drain through a unity buffer, so that both drains
* sit at one voltage and the ratio is the layout's alone
voutput output held 0
ehold held 0 reference 0 1

.control
op
let ratio = i(voutput) / i(vreference)
let ratio_error = 100 * abs(ratio / 4 - 1)
echo "ratio = $&ratio"
echo "ratio_error = $&ratio_error"
.endc
.end
