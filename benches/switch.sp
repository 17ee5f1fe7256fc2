gwasd2 switch: on-resistance of a unit switch and of four units in parallel

vdd vdd 0 {vdd}
von on 0 {vdd}
vonb onb 0 0

* both switches held at the same level, a small current through each
vhold hold 0 0.9
xunit hold unit_b on onb vdd 0 gwasd2_switch
iunit 0 unit_b 1u
xfour_1 hold four_b on onb vdd 0 gwasd2_switch
xfour_2 hold four_b on onb vdd 0 gwasd2_switch
xfour_3 hold four_b on onb vdd 0 gwasd2_switch
xfour_4 hold four_b on onb vdd 0 gwasd2_switch
ifour 0 four_b 4u

.control
set num_threads=1
dc vhold 0.7 1.1 0.2

let points = length(v(hold))
let unit_kohm = (v(unit_b) - v(hold))/1u/1e3
let four_kohm = (v(four_b) - v(hold))/4u/1e3
let per_unit_kohm = 4*four_kohm
let ron4_kohm = vecmax(four_kohm)
let ron_kohm = vecmax(unit_kohm)
if vecmax(per_unit_kohm) > ron_kohm
  let ron_kohm = vecmax(per_unit_kohm)
end
print v(hold) unit_kohm per_unit_kohm

* three levels, and current flowing the right way through both
if points = 3 and vecmin(unit_kohm) > 0 and vecmin(four_kohm) > 0
  echo "ron_kohm = $&ron_kohm"
  echo "ron4_kohm = $&ron4_kohm"
end
.endc
.end
