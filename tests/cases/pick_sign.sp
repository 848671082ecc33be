picker with a sign of neither 1 nor -1
v1 a 0 1
r1 a 0 1k

.control
* ngspice -b fails a deck without a circuit and an analysis
op

compose pick_values values 4 2 3 1
compose pick_places values 0.3 0.6 0.9 1.2
let pick_sign = 0
.include ../../benches/pick.sp
let zero = pick_value
let zero_at = pick_place
print zero zero_at

let pick_sign = 2
.include ../../benches/pick.sp
let two = pick_value
let two_at = pick_place
print two two_at
.endc
.end
