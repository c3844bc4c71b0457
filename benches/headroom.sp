* headroom: source-to-drain voltage of each split tail at the operating point, each mode
.include ../netlist/skamix.spice
.include fixture.spice
.include dut.spice

.control
op
let tail_vsd_mv = 1000*(v(vdd)-v(xdut.xota.sa))
print tail_vsd_mv
let tail_vsd_mv = 1000*(v(vdd)-v(xdut.xota.sb))
print tail_vsd_mv
alterparam fast=0
reset
op
let tail_vsd_mv = 1000*(v(vdd)-v(xdut.xota.sa))
print tail_vsd_mv
let tail_vsd_mv = 1000*(v(vdd)-v(xdut.xota.sb))
print tail_vsd_mv
.endc
