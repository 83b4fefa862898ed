* moscap: gate capacitance of one F-bank MOScap with its centre tap low (on) and high (off), corner {{ corner }}
.lib {{ models }} {{ process }}
.temp {{ temp }}

{% for state in states %}
VG{{ state.name }} G{{ state.name }} 0 DC {{ gate }} AC 1
VT{{ state.name }} T{{ state.name }} 0 {{ state.tap }}
X{{ state.name }} T{{ state.name }} G{{ state.name }} T{{ state.name }} 0 sky130_fd_pr__nfet_01v8 W={{ cap.w }} L={{ cap.l }} nf={{ cap.fingers }}

{% endfor %}
.control
ac lin 1 {{ frequency }} {{ frequency }}
* ngspice counts a source's current from + to - inside it, which makes i(VG) equal to -jwC
{% for state in states %}
let c_{{ state.name }} = -imag(i(VG{{ state.name }}))/(2*pi*{{ frequency }})
print c_{{ state.name }}
{% endfor %}
.endc
.end
