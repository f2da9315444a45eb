balance check bench: one branch that delivers a packet of I*T into C once a period
iload out 0 10u
ipacket 0 out pulse(0 200u 5n 0.1n 0.1n 0.4n 10n)
cout out 0 20p
.ic v(out)=1
.control
set num_threads=1
set filetype=ascii
tran 0.1n 200n 0 0.4n uic
write {raw} v(out)
.endc
.end
