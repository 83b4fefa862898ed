* bias_supply: VDD current of the bias cell and its line voltages, corner {{ corner }}
.lib "{{ models }}" {{ process }}
.temp {{ temp }}
{{ cells }}
vdd vdd 0 {{ vdd }}
viref ref 0 {{ vdd }}
iref ref iref {{ iref }}u
xbias vdd 0 iref vcm{% for line in lines %} {{ line }}{% endfor %} pb bias
.control
set numdgt=8
op
let supply = -i(vdd)
let divider = -@m.xbias.xmvt.msky130_fd_pr__pfet_01v8[id]
let vcm = v(vcm)
print supply divider vcm
.endc
.end
