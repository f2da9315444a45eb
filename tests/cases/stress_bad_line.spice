.subckt stress_bad_line d g s b
M0 d g s b nmos w=1 l=0.5
.ends stress_bad_line
