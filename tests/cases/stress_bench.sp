stress check bench with one pfet_01v8_lvt and one nfet_03v3_nvt
.lib {library} tt
{dut}
xdut ngate nsource 0 gnd psource well stress_pair
vngate ngate 0 1.0
vnsource nsource 0 pwl(0 0 10n -0.2)
vpsource psource 0 pwl(0 0 20n 0.25)
vwell well 0 0.1
.control
set num_threads=1
set filetype=ascii
tran 0.5n 40n
write {raw} v(ngate) v(nsource) v(psource) v(well) v(xdut.xcore.mid)
.endc
.end
