* bias: IREF mirrored to every tail and load line and the Q-bank lines, and VCM
{% import "devices.j2" as dev -%}
{% set n = "sky130_fd_pr__nfet_01v8" -%}
{% set p = "sky130_fd_pr__pfet_01v8" -%}
.subckt bias VDD VSS IREF VCM{% for line in lines %} {{ line.name }}{% endfor %} PB
* IREF diode and the pfet master
{{ dev.fet("Mref", n, "IREF", "IREF", "VSS", "VSS", r.n) }}
{{ dev.fet("Mmaster", n, "PREF", "IREF", "VSS", "VSS", master) }}
{{ dev.fet("Mpref", p, "PREF", "PREF", "VDD", "VDD", r.p) }}
{% for line in lines %}

* {{ line.name }}, {{ (line.current * 1000) | round(1) }} nA
{% if line.kind == "n" %}
{{ dev.fet("Mleg_" ~ line.name, p, line.name, "PREF", "VDD", "VDD", line.leg) }}
{{ dev.fet("Md_" ~ line.name, n, line.name, line.name, "VSS", "VSS", line.diode) }}
{% else %}
{{ dev.fet("Mleg_" ~ line.name, n, line.name, "IREF", "VSS", "VSS", line.leg) }}
{{ dev.fet("Md_" ~ line.name, p, line.name, line.name, "VDD", "VDD", line.diode) }}
{% endif %}
{% endfor %}

* Q-bank sources, slaved to NB through a replica of one unit's pair and tail,
* whose pair sits at VCM so that the replica tail sees the unit's own drain
{{ dev.fet("Mrep", n, "TR", "NB", "VSS", "VSS", unit_tail) }}
{{ dev.fet("Mrep_pair", n, "PB", "VCM", "TR", "VSS", unit_pair) }}
{{ dev.fet("Md_PB", p, "PB", "PB", "VDD", "VDD", unit_sources) }}

* VCM at half the supply, each pfet in a well at its own source
{{ dev.fet("Mvt", p, "VCM", "VCM", "VDD", "VDD", r.divider) }}
{{ dev.fet("Mvb", p, "VSS", "VSS", "VCM", "VCM", r.divider) }}
.ends
