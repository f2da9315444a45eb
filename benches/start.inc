* The table's row for this run's process, temperature, TEG voltage, tap and load, if it
* has one, becomes the start of the run. The kit's thin-oxide thickness tells the process:
* thicker at ss, thinner at ff, as drawn at tt, sf and fs.
let process = 0
if thin_oxide > 4.2e-9
  let process = 1
end
if thin_oxide < 4.1e-9
  let process = -1
end
let celsius = $temp
let found = 0
.include start_table.inc
if found = 1
  let column = 0
  foreach node v1 v2 v3 v4 v5 vout a1 b1 a2 b2 a3 b3 a4 b4 a5 b5 ga1 gb1 ga2 gb2 ga3 gb3 ga4 gb4 ga5 gb5
    let value = start[column]
    alterparam start_$node = $&value
    let column = column + 1
  end
end
