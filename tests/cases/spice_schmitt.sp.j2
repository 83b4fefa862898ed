* spice_schmitt: a comparator with positive feedback, swept through its upper threshold at 1 V
v1 in 0 0
b1 y 0 v = tanh(50 * (v(x) + v(in)))
r1 y x 1k
c1 x 0 1n
r2 x 0 1e6
{% if options | default("") %}
.option {{ options }}
{% endif %}
{% for line in lines | default([]) %}
{{ line }}
{% endfor %}

.control
dc v1 -1 {{ stop }} 0.5
let last = v(x)[length(v(x)) - 1]
print last
.endc
.end
