* qbase: always-on cross-coupled nfet pair of the Q units' kind, fed by matched pfet sources,
* one finger a unit of the Q array, so without dummies of its own
{% import "devices.j2" as dev -%}
{% set n = "sky130_fd_pr__nfet_01v8" -%}
{% set p = "sky130_fd_pr__pfet_01v8" -%}
.subckt qbase VDD VSS OUTP OUTN NB PB
{{ dev.pair("Mx", n, "OUTP", "OUTN", "OUTN", "OUTP", "TAIL", "VSS", q.pair, false) }}
{{ dev.fet("Mt", n, "TAIL", "NB", "VSS", "VSS", q.tail, false) }}
{{ dev.pair("Mp", p, "OUTP", "OUTN", "PB", "PB", "VDD", "VDD", q.source, false) }}
.ends
