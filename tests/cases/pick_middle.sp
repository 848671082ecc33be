picker with the worst value in the middle
v1 a 0 1
r1 a 0 1k

.control
* ngspice -b fails a deck without a circuit and an analysis
op

* compose reads 3 -0.5 as one value, 2.5, so negative values are bracketed
compose pick_values values 2 3 (-0.5) 1 4
compose pick_places values 0 0.825 1.65 2.475 3.3
let pick_sign = 1
.include ../../benches/pick.sp
let least = pick_value
let least_at = pick_place
print least least_at

compose pick_values values (-3) (-2) (-1) (-2.5) (-4)
compose pick_places values 0 0.825 1.65 2.475 3.3
let pick_sign = -1
.include ../../benches/pick.sp
let greatest = pick_value
let greatest_at = pick_place
print greatest greatest_at
.endc
.end
