* qbank: the five binary groups of Q units on BP, each group one device of many fingers on nets of its own
{% import "devices.j2" as dev -%}
{% set n = "sky130_fd_pr__nfet_01v8" -%}
{% set p = "sky130_fd_pr__pfet_01v8" -%}
.subckt qbank VDD VSS OUTP OUTN NB PB{% for group in groups %} Q{{ group.bit }}{% endfor %}

{% for group in groups %}
{% set b = group.bit %}

* Q{{ b }}, {{ group.count }} unit{{ "s" if group.count > 1 }}
{% for size in group.pair %}
{{ dev.pair("Mx" ~ b ~ "_" ~ loop.index0, n, "OUTP", "OUTN", "OUTN", "OUTP", "TAIL" ~ b, "VSS", size, false) }}
{% endfor %}
{% for size in group.switch %}
{{ dev.fet("Msw" ~ b ~ "_" ~ loop.index0, n, "TAIL" ~ b, "EN" ~ b, "TS" ~ b, "VSS", size, false) }}
{% endfor %}
{% for size in group.tail %}
{{ dev.fet("Mt" ~ b ~ "_" ~ loop.index0, n, "TS" ~ b, "NB", "VSS", "VSS", size, false) }}
{% endfor %}
{% for size in group.source %}
{{ dev.pair("Mp" ~ b ~ "_" ~ loop.index0, p, "OUTP", "OUTN", "PB", "PB", "PS" ~ b, "VDD", size, false) }}
{% endfor %}
{% for size in group.source_switch %}
{{ dev.fet("Mpsw" ~ b ~ "_" ~ loop.index0, p, "PS" ~ b, "ENB" ~ b, "VDD", "VDD", size, false) }}
{% endfor %}
* Q{{ b }} driver, ENB from the code bit and EN from ENB
{{ dev.fet("Mbn" ~ b, n, "ENB" ~ b, "Q" ~ b, "VSS", "VSS", driver.n, false) }}
{{ dev.fet("Mbp" ~ b, p, "ENB" ~ b, "Q" ~ b, "VDD", "VDD", driver.p, false) }}
{{ dev.fet("Men" ~ b, n, "EN" ~ b, "ENB" ~ b, "VSS", "VSS", driver.n, false) }}
{{ dev.fet("Mep" ~ b, p, "EN" ~ b, "ENB" ~ b, "VDD", "VDD", driver.p, false) }}
{% endfor %}
.ends
