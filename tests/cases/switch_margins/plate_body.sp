* plate_body.sp: five top plates with known dips below a 1.8 V supply
*
* Plates 2 to 4 sit 0.1 V below the supply. The including case sets d1
* and d5, the dips of plates 1 and 5, which last from 1 us to 1.2 us and
* from 1.5 us to 1.7 us, and high, the level of every plate outside them.

.include ../../../benches/measure/plate_probe.sp

vsupply supply 0   1.8
vp1     p1     0   PWL(0 {high} 1u {high} 1.01u {1.8-d1} 1.2u {1.8-d1} 1.21u {high})
vpm     pm     0   1.7
vp5     p5     0   PWL(0 {high} 1.5u {high} 1.51u {1.8-d5} 1.7u {1.8-d5} 1.71u {high})

xprobe  out supply p1 pm pm pm p5  plate_probe

.control
tran 5n 2u
let top_dip_v = vecmax(v(out))
echo "top_dip_v = $&top_dip_v"
.endc
