start table lookup at the process, tap, load and TEG voltage that a test gives
.param sw_tox_lv_corner=THICKNESS
.param start_v1=0 start_v2=0 start_v3=0 start_v4=0 start_v5=0 start_vout=0
+ start_a1=0 start_b1=0 start_a2=0 start_b2=0 start_a3=0 start_b3=0 start_a4=0 start_b4=0 start_a5=0 start_b5=0
+ start_ga1=0 start_gb1=0 start_ga2=0 start_gb2=0 start_ga3=0 start_gb3=0 start_ga4=0 start_gb4=0 start_ga5=0 start_gb5=0
.csparam thin_oxide={sw_tox_lv_corner}
.csparam tap=TAP
.csparam iout=LOAD
.csparam vteg=VTEG
.csparam first={start_v1}
.csparam last={start_gb5}
rground a 0 1
.control
LOOKUP
echo "process = $&process"
echo "found = $&found"
if found = 1
  reset
end
echo "first = $&first"
echo "last = $&last"
op
.endc
.end
