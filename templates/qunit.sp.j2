* qunit: one Q-bank unit, a cross-coupled nfet pair with switched tail and pfet sources
* {{ 'drawn alone, with a dummy at each end of every device' if dummies else 'as it stands in the Q array, without dummies of its own' }}
{% import "devices.j2" as dev -%}
{% set n = "sky130_fd_pr__nfet_01v8" -%}
{% set p = "sky130_fd_pr__pfet_01v8" -%}
.subckt qunit VDD VSS OUTP OUTN NB PB EN ENB
{{ dev.pair("Mx", n, "OUTP", "OUTN", "OUTN", "OUTP", "TAIL", "VSS", q.pair, dummies) }}
{{ dev.fet("Msw", n, "TAIL", "EN", "TS", "VSS", q.switch, dummies) }}
{{ dev.fet("Mt", n, "TS", "NB", "VSS", "VSS", q.tail, dummies) }}
{{ dev.pair("Mp", p, "OUTP", "OUTN", "PB", "PB", "PS", "VDD", q.source, dummies) }}
{{ dev.fet("Mpsw", p, "PS", "ENB", "VDD", "VDD", q.source_switch, dummies) }}
.ends
