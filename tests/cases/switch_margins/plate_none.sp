* plate_none.sp: plates 1 and 5 stay above the supply, so plate 2 to 4's
* 0.1 V is the largest dip
.param d1 = -0.3 d5 = -0.2 high = 2.6
.include plate_body.sp
.end
