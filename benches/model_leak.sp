crasurf model bench: rest level of a switched-off load cell's cap node under a 4 GHz line node
.include setup.inc
.options method=trap rshunt=1e10

* Toggle the node as a line node does, and leave the cell off
vdrive vdrive 0 {vdd}
vnode node 0 pulse(0 {vdd} 100p 20p 20p 105p 250p)
xcell node 0 vdrive vdrive 0 load_cell units=4

.tran 10p 1u 0 10p

* The level after 0.9 and 1 us, which must agree once the leak has settled
.meas tran rest_early find v(xcell.cap) at=0.9u
.meas tran rest find v(xcell.cap) at=1u
.end
