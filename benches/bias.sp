bias probe
vdd vdda 0 {vdd}
vpd pd 0 pwl(0 {vdd} 100n {vdd} 101n 0)
xb vdda 0 pd i1 i2 i3 i4 ir arcif_bias
vm1 i1 0 0.7
vm2 i2 0 0.7
vm3 i3 0 0.7
vm4 i4 0 0.7
vmr ir 0 0.7
.control
set num_threads=1
tran 1n 2u
meas tran igm avg i(vm1) from=1.5u to=2u
meas tran iref avg i(vmr) from=1.5u to=2u
.endc
.end
