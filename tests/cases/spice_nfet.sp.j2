* spice_nfet: one nfet, gate at 0.6 V and drain at the supply, corner {{ corner }}
{% set n = "sky130_fd_pr__nfet_01v8" -%}
.lib "{{ models }}" {{ process }}
{% if seed is defined %}
.option seed={{ seed }}
{% endif %}
.temp {{ temp }}

vd d 0 {{ vdd }}
vg g 0 0.6
xm d g 0 0 {{ n }} W=1 L=0.15

.control
set numdgt=12
op
let id = -i(vd)
print id
.endc
.end
