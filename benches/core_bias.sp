* core_bias: the drawn bias block alone, each bias line's current into a replica of the load that
* it drives, as a ratio to the input current, each mode
.param fast=1

* supply, mode and the 20 uA reference with its 1 Mohm
vdd vdd 0 {vdd}
vmode modesrc 0 {fast*vdd}
rmode modesrc mode 50
iref vdd ibias 20u
rref vdd ibias 1meg

xdut ibias mode vbpt vbps vbpo vbn vbnc vdd 0 bias

* Each replica's drain is held at the voltage of the diode that it mirrors, so that the ratio reads
* the drawn fingers and not the replica's own output conductance.
etail tailhold 0 vbpt 0 1
vtail taild tailhold 0
xtail taild vbpt vdd vdd sg13_lv_pmos w=512u l=4u ng=64
esource sourcehold 0 vbps 0 1
vsource sourced sourcehold 0
xsource sourced vbps vdd vdd sg13_lv_pmos w=120u l=6u ng=12
eload loadhold 0 vbpo 0 1
vload loadd loadhold 0
xload loadd vbpo vdd vdd sg13_lv_pmos w=1440u l=4u ng=180

* The sink line's diode sits under its cascode, so its drain node is followed instead. The cmfb
* tail has the sinks' fingers and reads as they do, so its ratio is printed but not judged.
esink sinkhold 0 xdut.nskd 0 1
vsink sinkhold sinkd 0
xsink sinkd vbn 0 0 sg13_lv_nmos w=280u l=3.4u ng=56
ecmfb cmfbhold 0 xdut.nskd 0 1
vcmfb cmfbhold cmfbd 0
xcmfb cmfbd vbn 0 0 sg13_lv_nmos w=60u l=3.4u ng=12

.control
foreach mode 1 0
  alterparam fast=$mode
  reset
  op
  let input = 20u + (v(vdd) - v(ibias)) / 1meg
  if $mode = 1
    let legs = 2
  else
    let legs = 0.65
  end

  * design ratios: the mode legs (2.6 and 5.4 against 4 um) into the tail diode, 1:8 to a tail,
  * 1:1:1 to the source diode and 1:2 to a source, half the tail diode and a sixth of the source
  * diode into the sink diode, 280 and 60 against 32.4 um to a sink and the cmfb tail, 1:10 loads
  let tail_ratio = i(vtail) / input
  let source_ratio = i(vsource) / input
  let sink_ratio = i(vsink) / input
  let cmfb_ratio = i(vcmfb) / input
  let load_ratio = i(vload) / input
  let sink_design = legs * (1 / 2 + 1 / 6) / 32.4
  let ratios = vector(4)
  let ratios[0] = tail_ratio / (8 * legs)
  let ratios[1] = source_ratio / (2 * legs)
  let ratios[2] = sink_ratio / (280 * sink_design)
  let ratios[3] = load_ratio / 10
  echo "tail_ratio = $&tail_ratio"
  echo "source_ratio = $&source_ratio"
  echo "sink_ratio = $&sink_ratio"
  echo "cmfb_ratio = $&cmfb_ratio"
  echo "load_ratio = $&load_ratio"
  foreach k 0 1 2 3
    let error = 100 * (ratios[$k] - 1)
    echo "line_error_pct = $&error"
  end
end
.endc
