* char_qcell_drive: the base cell and one Q unit driven across their outputs about the loop's common mode, {{ mode }}
.lib "{{ models }}" {{ process }}
.temp {{ temp }}
.option reltol=1e-6 abstol=1e-15 vntol=1e-9 itl1=500
{% if mode == "tran" %}
.options method=trap
{% endif %}

{{ library }}

vdd vdd 0 {{ vdd }}
vref ref 0 {{ vdd }}
iref ref iref {{ iref }}u
ven en 0 {{ vdd }}
venb enb 0 0
xbias vdd 0 iref vcm nb_i pb_i nb_l pb_l nb_n pb_n nb_c nb pb bias

* outputs driven differentially about the common mode, through ammeters
{% if mode == "tran" %}
vdp dp 0 sin({{ cm }} {{ amplitude / 2 }} {{ frequency }} 0 0 0)
vdn dn 0 sin({{ cm }} {{ amplitude / 2 }} {{ frequency }} 0 0 180)
{% else %}
vdp dp 0 dc {{ cm }} ac 0.5 0
vdn dn 0 dc {{ cm }} ac 0.5 180
{% endif %}
vabp dp basep 0
vabn dn basen 0
vaup dp unitp 0
vaun dn unitn 0
xbase vdd 0 basep basen nb pb qbase
xunit vdd 0 unitp unitn nb pb en enb qunit

.control
set numdgt=15
set wr_singlescale
set wr_vecnames
{% if mode == "tran" %}
tran {{ step }} {{ stop }} {{ keep }} {{ step }}
wrdata {{ output }} v(dp) v(dn) i(vabp) i(vabn) i(vaup) i(vaun)
{% else %}
{% for bias in biases %}
alter @vdp[dc] = {{ cm + bias / 2 }}
alter @vdn[dc] = {{ cm - bias / 2 }}
ac lin 1 {{ frequency }} {{ frequency }}
let yb_{{ loop.index0 }} = (i(vabp) - i(vabn))
let yu_{{ loop.index0 }} = (i(vaup) - i(vaun))
let gb_{{ loop.index0 }} = real(yb_{{ loop.index0 }})
let bb_{{ loop.index0 }} = imag(yb_{{ loop.index0 }})
let gu_{{ loop.index0 }} = real(yu_{{ loop.index0 }})
let bu_{{ loop.index0 }} = imag(yu_{{ loop.index0 }})
print gb_{{ loop.index0 }} bb_{{ loop.index0 }} gu_{{ loop.index0 }} bu_{{ loop.index0 }}
{% endfor %}
{% endif %}
.endc
.end
