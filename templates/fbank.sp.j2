* fbank: the seven binary groups of F units on one node, each bit's centre tap driven low to turn it on
{% import "devices.j2" as dev -%}
{% set n = "sky130_fd_pr__nfet_01v8" -%}
{% set p = "sky130_fd_pr__pfet_01v8" -%}
.subckt fbank VDD VSS P N{% for group in groups %} F{{ group.bit }}{% endfor %}

{% for group in groups %}
{% set b = group.bit %}

* F{{ b }}, {{ group.count }} unit{{ "s" if group.count > 1 }} and the inverter that drives their centre tap
{% for size in group.cap %}
{{ dev.fet("Cp" ~ b ~ "_" ~ loop.index0, n, "CT" ~ b, "P", "CT" ~ b, "VSS", size, false) }}
{{ dev.fet("Cn" ~ b ~ "_" ~ loop.index0, n, "CT" ~ b, "N", "CT" ~ b, "VSS", size, false) }}
{% endfor %}
{{ dev.fet("Mfn" ~ b, n, "CT" ~ b, "F" ~ b, "VSS", "VSS", driver.n, false) }}
{{ dev.fet("Mfp" ~ b, p, "CT" ~ b, "F" ~ b, "VDD", "VDD", driver.p, false) }}
{% endfor %}
.ends
