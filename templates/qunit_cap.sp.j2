* qunit_cap: admittance per side of one Q-bank unit, on and off, at {{ frequency }} Hz, corner {{ corner }}
{% set n = "sky130_fd_pr__nfet_01v8" -%}
{% set p = "sky130_fd_pr__pfet_01v8" -%}
.lib "{{ models }}" {{ process }}
.temp {{ temp }}

{{ qunit }}
vdd vdd 0 {{ vdd }}
vref ref 0 {{ vdd }}
vcm cm 0 {{ hold }}
vhigh high 0 {{ vdd }}

{% for state in ("on", "off") %}
* unit {{ state }}, with bias references of its own
{% if state == "on" %}
x{{ state }} vdd 0 {{ state }}_outp {{ state }}_outn {{ state }}_nb {{ state }}_pb high 0 qunit
{% else %}
x{{ state }} vdd 0 {{ state }}_outp {{ state }}_outn {{ state }}_nb {{ state }}_pb 0 high qunit
{% endif %}
i{{ state }}_nb ref {{ state }}_nb {{ current }}u
x{{ state }}_tailref {{ state }}_nb {{ state }}_nb 0 0 {{ n }} W={{ unit.tail.w }} L={{ unit.tail.l }} m={{ unit.tail.m }}
i{{ state }}_pb {{ state }}_pb 0 {{ current / 2 }}u
x{{ state }}_sourceref {{ state }}_pb {{ state }}_pb ref ref {{ p }} W={{ unit.source.w }} L={{ unit.source.l }} m={{ unit.source.m }}

* The chokes pin the outputs at {{ hold }} V for DC and load them by under 1e-18 F at the test frequency.
l{{ state }}_p cm {{ state }}_outp 1k
l{{ state }}_n cm {{ state }}_outn 1k
i{{ state }}_acp 0 {{ state }}_outp dc 0 ac 1
i{{ state }}_acn 0 {{ state }}_outn dc 0 ac -1

{% endfor %}
.control
set numdgt=10
op
let gm_pair = @m.xon.xmxa.m{{ n }}[gm]
print gm_pair
ac lin 1 {{ frequency }} {{ frequency }}
{% for state in ("on", "off") %}
let y_{{ state }} = 2 / (v({{ state }}_outp) - v({{ state }}_outn))
let g_{{ state }} = real(y_{{ state }})
let c_{{ state }} = imag(y_{{ state }}) / (2 * pi * {{ frequency }})
print g_{{ state }} c_{{ state }}
{% endfor %}
.endc
.end
