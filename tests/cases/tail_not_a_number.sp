tail estimator on four samples, the third of them not a number
rground a 0 1
.control
op
let limit = 1m
let floor = 50u
compose samples values 1.0 1.004 1.006 1.007
let samples[2] = log(0) - log(0)
let n = 3
.include tail.inc
echo "converged = $&converged"
echo "unsettled = $&unsettled"
.endc
.end
