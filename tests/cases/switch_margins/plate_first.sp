* plate_first.sp: plate 1 dips 0.4 V, plate 5 0.25 V
.param d1 = 0.4 d5 = 0.25 high = 2.6
.include plate_body.sp
.end
