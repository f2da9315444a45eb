tail estimator on the samples that a test gives
rground a 0 1
.control
op
let limit = 1m
let floor = 50u
compose samples values SAMPLES
let n = length(samples) - 1
.include tail.inc
echo "converged = $&converged"
echo "estimate = $&estimate"
echo "remaining = $&remaining"
echo "unsettled = $&unsettled"
.endc
.end
