* mim: cap_mim_m3_1 plates of the fixed capacitors, corner {{ corner }}
.lib {{ models }} {{ process }}
.temp {{ temp }}

* c0 is the capm top plate and c1 the metal3 bottom plate, in the order Magic extracts them

{% for node in nodes %}
* {{ node.name }}: top driven with the bottom plates grounded
VF{{ node.name }} F{{ node.name }} 0 DC 0 AC 1
{% for plate in range(node.plates) %}
XF{{ node.name }}{{ plate }} F{{ node.name }} 0 sky130_fd_pr__cap_mim_m3_1 W={{ node.w }} L={{ node.l }}
{% endfor %}

* {{ node.name }}: both plates driven together, so only the bottom plate's own load draws current
VT{{ node.name }} T{{ node.name }} 0 DC 0 AC 1
VB{{ node.name }} B{{ node.name }} 0 DC 0 AC 1
{% for plate in range(node.plates) %}
XB{{ node.name }}{{ plate }} T{{ node.name }} B{{ node.name }} sky130_fd_pr__cap_mim_m3_1 W={{ node.w }} L={{ node.l }}
{% endfor %}

{% endfor %}
.control
ac lin 1 {{ frequency }} {{ frequency }}
{% for node in nodes %}
let c_f_{{ node.name }} = -imag(i(VF{{ node.name }}))/(2*pi*{{ frequency }})
let c_bottom_{{ node.name }} = -imag(i(VB{{ node.name }}))/(2*pi*{{ frequency }})
print c_f_{{ node.name }} c_bottom_{{ node.name }}
{% endfor %}
.endc
.end
