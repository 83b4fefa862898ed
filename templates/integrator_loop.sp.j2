* integrator_loop: two integrator doublets in a loop with one Q unit on BP, unit on and off
{% set n = "sky130_fd_pr__nfet_01v8" -%}
{% set p = "sky130_fd_pr__pfet_01v8" -%}
{% set d = integrator -%}
.lib "{{ models }}" {{ process }}
.temp {{ temp }}

{{ qunit }}
vdd vdd 0 {{ vdd }}
vref ref 0 {{ vdd }}
vcm cm 0 {{ hold }}
vhigh high 0 {{ vdd }}

{% for state in ("on", "off") %}
{% set bpp, bpn, lpp, lpn = state ~ "_bpp", state ~ "_bpn", state ~ "_lpp", state ~ "_lpn" %}
{#- w1 is crossed, so BP to LP does not invert; w2 is straight and closes the loop inverted -#}
{% for stage, inp, inn, outp, outn in (("w1", bpp, bpn, lpn, lpp), ("w2", lpp, lpn, bpp, bpn)) %}
* {{ state }}: doublet {{ stage }}, pair a with the big device on the plus input
x{{ state }}_{{ stage }}_big_a {{ outp }} {{ inp }} {{ state }}_{{ stage }}_ta 0 {{ n }} W={{ d.big.w }} L={{ d.big.l }} m={{ d.big.m }}
x{{ state }}_{{ stage }}_small_a {{ outn }} {{ inn }} {{ state }}_{{ stage }}_ta 0 {{ n }} W={{ d.small.w }} L={{ d.small.l }} m={{ d.small.m }}
x{{ state }}_{{ stage }}_small_b {{ outp }} {{ inp }} {{ state }}_{{ stage }}_tb 0 {{ n }} W={{ d.small.w }} L={{ d.small.l }} m={{ d.small.m }}
x{{ state }}_{{ stage }}_big_b {{ outn }} {{ inn }} {{ state }}_{{ stage }}_tb 0 {{ n }} W={{ d.big.w }} L={{ d.big.l }} m={{ d.big.m }}
i{{ state }}_{{ stage }}_ta {{ state }}_{{ stage }}_ta 0 {{ current }}u
i{{ state }}_{{ stage }}_tb {{ state }}_{{ stage }}_tb 0 {{ current }}u

{% endfor %}
* {{ state }}: loads, common mode and capacitors
{% for net in (bpp, bpn, lpp, lpn) %}
i{{ net }}_load vdd {{ net }} {{ current }}u
l{{ net }} cm {{ net }} 1k
{% endfor %}
c{{ state }}_bp {{ bpp }} {{ bpn }} {{ capacitor }}
c{{ state }}_lp {{ lpp }} {{ lpn }} {{ capacitor }}
r{{ state }}_loss {{ bpp }} {{ bpn }} {{ resistor }}

* {{ state }}: Q unit on BP
{% if state == "on" %}
x{{ state }}_unit vdd 0 {{ bpp }} {{ bpn }} {{ state }}_nb {{ state }}_pb high 0 qunit
{% else %}
x{{ state }}_unit vdd 0 {{ bpp }} {{ bpn }} {{ state }}_nb {{ state }}_pb 0 high qunit
{% endif %}
i{{ state }}_nb ref {{ state }}_nb {{ unit_current }}u
x{{ state }}_tailref {{ state }}_nb {{ state }}_nb 0 0 {{ n }} W={{ unit.tail.w }} L={{ unit.tail.l }} m={{ unit.tail.m }}
i{{ state }}_pb {{ state }}_pb 0 {{ unit_current / 2 }}u
x{{ state }}_sourceref {{ state }}_pb {{ state }}_pb ref ref {{ p }} W={{ unit.source.w }} L={{ unit.source.l }} m={{ unit.source.m }}

i{{ state }}_acp 0 {{ bpp }} dc 0 ac 1n
i{{ state }}_acn 0 {{ bpn }} dc 0 ac -1n

{% endfor %}
.control
set numdgt=10
set wr_singlescale
set wr_vecnames
op
{% for probe in probes %}
{% for parameter in parameters %}
let {{ probe.name }}_{{ parameter }} = @m.{{ probe.path }}.m{{ probe.model }}[{{ parameter }}]
{% endfor %}
print {% for parameter in parameters %}{{ probe.name }}_{{ parameter }} {% endfor %}

{% endfor %}
ac lin {{ sweep.points }} {{ sweep.start }} {{ sweep.stop }}
let bp_on = v(on_bpp) - v(on_bpn)
let bp_off = v(off_bpp) - v(off_bpn)
wrdata {{ response_file }} bp_on bp_off
.endc
.end
