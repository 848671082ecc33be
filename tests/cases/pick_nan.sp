picker with a nan among the values
v1 a 0 1
r1 a 0 1k

.control
* ngspice -b fails a deck without a circuit and an analysis
op

compose pick_values values 2 3 1 4
compose pick_places values 0.3 0.6 0.9 1.2
let infinity = 1e308*10
let pick_values[1] = infinity - infinity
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
