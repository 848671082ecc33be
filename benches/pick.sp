* clear the last pick, so that a failed one leaves no figure behind
unlet pick_index pick_value pick_place

* an expression that ngspice cannot evaluate is false, so a missing vector
* takes the error branch
let pick_ok = 0
if length(pick_values) > 0 and length(pick_places) = length(pick_values) and abs(pick_sign) = 1
  let pick_ok = 1
end

* a nan compares false with every value, so the search would skip it, or keep
* it when it comes first
if pick_values <> pick_values
  let pick_ok = 0
end

* pick_sign is 1 for the least value and -1 for the greatest, and the first
* of equal worst values is kept
if pick_ok
  let pick_index = 0
  let pick_k = 1
  while pick_k < length(pick_values)
    if pick_sign*pick_values[pick_k] < pick_sign*pick_values[pick_index]
      let pick_index = pick_k
    end
    let pick_k = pick_k + 1
  end

  * ngspice refuses to index a vector of one value
  if length(pick_values) = 1
    let pick_value = pick_values
    let pick_place = pick_places
  else
    let pick_value = pick_values[pick_index]
    let pick_place = pick_places[pick_index]
  end
else
  echo "Error: pick.sp needs finite pick_values, pick_places of the same length and a pick_sign of 1 or -1"
end
