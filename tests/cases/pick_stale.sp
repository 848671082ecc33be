picker that fails after a good pick
v1 a 0 1
r1 a 0 1k

.control
* ngspice -b fails a deck without a circuit and an analysis
op

compose pick_values values 4 2 3 1
compose pick_places values 0.3 0.6 0.9 1.2
let pick_sign = 1
.include ../../benches/pick.sp
let first = pick_value
let first_at = pick_place
print first first_at

unlet pick_values
let pick_sign = 1
.include ../../benches/pick.sp
let second = pick_value
let second_at = pick_place
print second second_at
.endc
.end
