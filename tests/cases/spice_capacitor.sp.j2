* spice_capacitor: a current into a lone capacitor, which has no operating point
i1 0 x 1m
c1 x 0 1p

.control
{{ analysis | default("op") }}
let x = v(x)
print x
.endc
.end
