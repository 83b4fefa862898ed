* stacks_op: operating point of every DC stack of the biquad, corner {{ corner }}
{% set n = "sky130_fd_pr__nfet_01v8" -%}
{% set p = "sky130_fd_pr__pfet_01v8" -%}
{% macro fet(name, model, d, g, s, b, size) -%}
x{{ name }} {{ d }} {{ g }} {{ s }} {{ b }} {{ model }} W={{ size.w }} L={{ size.l }} m={{ size.m }}
{%- endmacro -%}
.lib "{{ models }}" {{ process }}
.temp {{ temp }}

{{ qunit }}
vdd vdd 0 {{ vdd }}
vcm cm 0 {{ hold }}

{% for part in doublets %}
* {{ part.name }}: one pair of the doublet and one output, held at {{ hold }} V
{% set s = part.sizes %}
{{ fet(part.name ~ "_load", p, part.name ~ "_out", part.name ~ "_pb", "vdd", "vdd", s.load) }}
{{ fet(part.name ~ "_big", n, part.name ~ "_out", "cm", part.name ~ "_tail", "0", s.big) }}
{{ fet(part.name ~ "_small", n, part.name ~ "_out", "cm", part.name ~ "_tail", "0", s.small) }}
{{ fet(part.name ~ "_tail", n, part.name ~ "_tail", part.name ~ "_nb", "0", "0", s.tail) }}
v{{ part.name }}_out {{ part.name }}_out cm 0
{{ fet(part.name ~ "_tailref", n, part.name ~ "_nb", part.name ~ "_nb", "0", "0", s.tail) }}
i{{ part.name }}_nb vdd {{ part.name }}_nb {{ part.current }}u
{{ fet(part.name ~ "_loadref", p, part.name ~ "_pb", part.name ~ "_pb", "vdd", "vdd", s.load) }}
i{{ part.name }}_pb {{ part.name }}_pb 0 {{ part.current }}u

{% endfor %}
* qunit: the drawn cell, enabled
xqunit vdd 0 qunit_outp qunit_outn qunit_nb qunit_pb en enb qunit
ven en 0 {{ vdd }}
venb enb 0 0
vqunit_outp qunit_outp cm 0
vqunit_outn qunit_outn cm 0
{{ fet("qunit_tailref", n, "qunit_nb", "qunit_nb", "0", "0", unit.tail) }}
iqunit_nb vdd qunit_nb {{ unit.current }}u
{{ fet("qunit_sourceref", p, "qunit_pb", "qunit_pb", "vdd", "vdd", unit.source) }}
iqunit_pb qunit_pb 0 {{ unit.current / 2 }}u

{% for part in pairs %}
* {{ part.name }}: cross-coupled pair at full current, no switches
{% set s = part.sizes %}
{{ fet(part.name ~ "_pair_a", n, part.name ~ "_outp", part.name ~ "_outn", part.name ~ "_tail", "0", s.pair) }}
{{ fet(part.name ~ "_pair_b", n, part.name ~ "_outn", part.name ~ "_outp", part.name ~ "_tail", "0", s.pair) }}
{{ fet(part.name ~ "_tail", n, part.name ~ "_tail", part.name ~ "_nb", "0", "0", s.tail) }}
{{ fet(part.name ~ "_source_a", p, part.name ~ "_outp", part.name ~ "_pb", "vdd", "vdd", s.source) }}
{{ fet(part.name ~ "_source_b", p, part.name ~ "_outn", part.name ~ "_pb", "vdd", "vdd", s.source) }}
v{{ part.name }}_outp {{ part.name }}_outp cm 0
v{{ part.name }}_outn {{ part.name }}_outn cm 0
{{ fet(part.name ~ "_tailref", n, part.name ~ "_nb", part.name ~ "_nb", "0", "0", s.tail) }}
i{{ part.name }}_nb vdd {{ part.name }}_nb {{ part.current }}u
{{ fet(part.name ~ "_sourceref", p, part.name ~ "_pb", part.name ~ "_pb", "vdd", "vdd", s.source) }}
i{{ part.name }}_pb {{ part.name }}_pb 0 {{ part.current / 2 }}u

{% endfor %}
.control
set numdgt=10
op
{% for probe in probes %}
{% for parameter in ("vds", "vdsat", "id") %}
let {{ probe.name }}_{{ parameter }} = @m.{{ probe.path }}.m{{ probe.model }}[{{ parameter }}]
{% endfor %}
print {{ probe.name }}_vds {{ probe.name }}_vdsat {{ probe.name }}_id
{% endfor %}
.endc
.end
