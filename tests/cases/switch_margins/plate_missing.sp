* plate_missing.sp: the probe instance lacks plate 5
.include ../../../benches/measure/plate_probe.sp
vsupply supply 0   1.8
vp      p      0   1.5
xprobe  out supply p p p p  plate_probe
.control
tran 5n 1u
let top_dip_v = vecmax(v(out))
echo "top_dip_v = $&top_dip_v"
.endc
.end
