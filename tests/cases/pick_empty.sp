picker with no values
v1 a 0 1
r1 a 0 1k

.control
* ngspice -b fails a deck without a circuit and an analysis
op

compose pick_places values 0.3 0.6 0.9
let pick_sign = 1
.include ../../benches/pick.sp
let least = pick_value
let least_at = pick_place
print least least_at

let pick_sign = -1
.include ../../benches/pick.sp
let greatest = pick_value
let greatest_at = pick_place
print greatest greatest_at
.endc
.end
