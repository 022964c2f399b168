* plate_last.sp: plate 1 dips 0.2 V, plate 5 0.5 V
.param d1 = 0.2 d5 = 0.5 high = 2.6
.include plate_body.sp
.end
