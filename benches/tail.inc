let converged = 0
let remaining = 0
let estimate = 1
let larger = 1
if n >= 3
  let d2 = samples[n] - samples[n - 1]
  let d1 = samples[n - 1] - samples[n - 2]
  let d0 = samples[n - 2] - samples[n - 3]
  let larger = abs(d2)
  if abs(d1) > larger
    let larger = abs(d1)
  end
  * under the noise floor no ratio is fitted; 19 times the change bounds a tail with r up to 0.95
  let estimate = 19 * larger
  if larger < floor
    let converged = 1
  end
  if converged = 0
    if abs(d1) > 0
      if abs(d0) > 0
        let r2 = d2 / d1
        let r1 = d1 / d0
        if r2 > 0
          if r2 < 0.95
            let remaining = d2 * r2 / (1 - r2)
            let estimate = abs(remaining)
            if estimate < abs(d2)
              let estimate = abs(d2)
            end
            if estimate < limit
              if abs(r2 - r1) <= 0.05
                let converged = 1
              end
            end
          end
        end
      end
    end
  end
end

* a sample that is not a number never converges, and its figures print as nan
if larger = larger
else
  let converged = 0
end

* what a run that ends here unconverged prints: a tail with r = 0.99 leaves 99 changes
let unsettled = estimate
if unsettled < 99 * larger
  let unsettled = 99 * larger
end
