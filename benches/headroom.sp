* headroom: operating point, each mode; tail source-to-drain voltage, summing node, current out of an input pin,
* output load line
.include ../netlist/skamix.spice
.include fixture.spice
.include dut.spice

* output load line: a kit copy of the bias block's load diode po, its gate and drain held at the
* drawn diode's voltage, because the extracted block's devices carry no names to probe
bline lineg 0 v=v(xdut.xcore.vbpo)
vline lineg lined 0
xline lined lined vdd vdd sg13_lv_pmos w=144u l=4u ng=18 m=1 as=29.76p ad=27.36p ps=167.44u pd=150.84u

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
* the ota's class-A loads carry ten times this diode current (equal 4 um lengths)
let load_line_ua = 1e6*abs(i(vline))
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
