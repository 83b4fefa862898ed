* {{ name }}: fully differential doublet transconductor, nfet pairs of big and small devices crossed
{% import "devices.j2" as dev -%}
{% set n = "sky130_fd_pr__nfet_01v8" -%}
{% set p = "sky130_fd_pr__pfet_01v8" -%}
{% set moved = control.fingers if control else 0 -%}
{% set finger = (part.load.w / part.load.fingers) | round(6) -%}
{% set fixed = {"w": (finger * (part.load.fingers - moved)) | round(6), "l": part.load.l, "fingers": part.load.fingers - moved} -%}
.subckt {{ name }} VDD VSS INP INN OUTP OUTN NB PB CMC
* pair a, big device on INP
{{ dev.fet("Mba", n, "OUTN", "INP", "TA", "VSS", part.big) }}
{{ dev.fet("Msa", n, "OUTP", "INN", "TA", "VSS", part.small) }}
{{ dev.fet("Mta", n, "TA", "NB", "VSS", "VSS", part.tail) }}

* pair b, big device on INN
{{ dev.fet("Msb", n, "OUTN", "INP", "TB", "VSS", part.small) }}
{{ dev.fet("Mbb", n, "OUTP", "INN", "TB", "VSS", part.big) }}
{{ dev.fet("Mtb", n, "TB", "NB", "VSS", "VSS", part.tail) }}

* loads, fixed fingers on PB{% if control %} and the rest on CMC{% endif %}

{{ dev.fet("Mlp", p, "OUTP", "PB", "VDD", "VDD", fixed) }}
{{ dev.fet("Mln", p, "OUTN", "PB", "VDD", "VDD", fixed) }}
{% if control %}
{{ dev.fet("Mcp", p, "OUTP", "CMC", "VDD", "VDD", control) }}
{{ dev.fet("Mcn", p, "OUTN", "CMC", "VDD", "VDD", control) }}
{% endif %}
.ends
