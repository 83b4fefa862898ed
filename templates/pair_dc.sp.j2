* pair_dc: DC transfer and input capacitance of nfet pair cells with ideal tails, corner {{ corner }}
{% set n = "sky130_fd_pr__nfet_01v8" -%}
* Fingers are given as m parallel devices of one finger's width, because without
* ngbehavior=hsa ngspice bins a device with nf by its total width.
.lib "{{ models }}" {{ process }}
.temp {{ temperature }}
.option reltol=1e-6 abstol=1e-15 vntol=1e-9
{% macro pairs(cell, plus, minus) %}
{% for pair in cell.pairs %}
X{{ cell.name }}_{{ loop.index }}P D{{ cell.name }}P {{ plus }} S{{ cell.name }}_{{ loop.index }} 0 {{ n }} W={{ (pair.plus.w / pair.plus.fingers) | round(6) }} L={{ pair.plus.l }} m={{ pair.plus.fingers }}
X{{ cell.name }}_{{ loop.index }}N D{{ cell.name }}N {{ minus }} S{{ cell.name }}_{{ loop.index }} 0 {{ n }} W={{ (pair.minus.w / pair.minus.fingers) | round(6) }} L={{ pair.minus.l }} m={{ pair.minus.fingers }}
I{{ cell.name }}_{{ loop.index }} S{{ cell.name }}_{{ loop.index }} 0 {{ cell.tail }}
{% endfor %}
{%- endmacro %}

* shared gate drive of the transfer cells
VCM CM 0 {{ hold }}
VID VID 0 dc 0 ac 1
EGP GP CM VID 0 0.5
EGN GN CM VID 0 -0.5

{% for cell in cells %}
* {{ cell.name }}
VD{{ cell.name }}P D{{ cell.name }}P 0 {{ hold }}
VD{{ cell.name }}N D{{ cell.name }}N 0 {{ hold }}
{{ pairs(cell, "GP", "GN") }}
{% endfor %}
{% for cell in loads %}
* {{ cell.name }}, gates driven on their own for the capacitance sweep
VG{{ cell.name }}P G{{ cell.name }}P 0 dc {{ hold }} ac 0.5
VG{{ cell.name }}N G{{ cell.name }}N 0 dc {{ hold }} ac 0.5 180
VD{{ cell.name }}P D{{ cell.name }}P 0 {{ hold }}
VD{{ cell.name }}N D{{ cell.name }}N 0 {{ hold }}
{{ pairs(cell, "G" ~ cell.name ~ "P", "G" ~ cell.name ~ "N") }}
{% endfor %}
.control
set wr_singlescale
set wr_vecnames
set numdgt=12

* transfer
dc VID {{ sweep.start }} {{ sweep.stop }} {{ sweep.step }}
wrdata {{ transfer }}{% for cell in cells %} i(VD{{ cell.name }}P) i(VD{{ cell.name }}N){% endfor %}


* small-signal transconductance at Vid = 0
op
{% for device in probes %}
let gm_{{ device }} = @m.x{{ device }}.m{{ n }}[gm]
let gmbs_{{ device }} = @m.x{{ device }}.m{{ n }}[gmbs]
let gds_{{ device }} = @m.x{{ device }}.m{{ n }}[gds]
print gm_{{ device }}
print gmbs_{{ device }}
print gds_{{ device }}
{% endfor %}
ac lin 1 1k 1k
{% for cell in cells %}
let ac_{{ cell.name }} = real(i(VD{{ cell.name }}N) - i(VD{{ cell.name }}P))
print ac_{{ cell.name }}
{% endfor %}

{% if loads %}
* input capacitance against differential bias
* Half the differential gate current is taken, the mean of the two sides, because
* away from Vid = 0 the sides differ and only their mean is even in Vid.
{% for bias in biases %}
{% for cell in loads %}
alter @VG{{ cell.name }}P[dc] = {{ bias.plus }}
alter @VG{{ cell.name }}N[dc] = {{ bias.minus }}
{% endfor %}
ac lin 1 {{ frequency }} {{ frequency }}
{% for cell in loads %}
let c_{{ cell.name }}_{{ bias.index }} = imag(i(VG{{ cell.name }}N) - i(VG{{ cell.name }}P)) / (2 * pi * {{ frequency }})
print c_{{ cell.name }}_{{ bias.index }}
{% endfor %}
{% endfor %}
{% endif %}
.endc
.end
