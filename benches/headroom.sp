* headroom: operating point, each mode; tail source-to-drain voltage, summing node, current out of an input pin,
* output load line
.include ../netlist/skamix.spice
.include fixture.spice
.include dut.spice

.control
op
let tail_vsd_mv = 1000*(v(vdd)-v(xdut.xcore.xota.sa))
print tail_vsd_mv
let tail_vsd_mv = 1000*(v(vdd)-v(xdut.xcore.xota.sb))
print tail_vsd_mv
let sum_node_mv = 1000*v(xdut.xcore.sump)
print sum_node_mv
let pin_out_ua = 1e6*(v(inp0)-0.3)/500
print pin_out_ua
let output_cm_mv = 500*(v(outp)+v(outn))
print output_cm_mv
* the ota's class-A loads carry six times this diode current (equal 4 um lengths)
let load_line_ua = 1e6*abs(@n.xdut.xcore.xbias.xpo.nsg13_lv_pmos[ids])
print load_line_ua
alterparam fast=0
reset
op
let tail_vsd_mv = 1000*(v(vdd)-v(xdut.xcore.xota.sa))
print tail_vsd_mv
let tail_vsd_mv = 1000*(v(vdd)-v(xdut.xcore.xota.sb))
print tail_vsd_mv
let output_cm_mv = 500*(v(outp)+v(outn))
print output_cm_mv
.endc
