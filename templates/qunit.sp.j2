* qunit: one Q-bank unit, a cross-coupled nfet pair with switched tail and pfet sources
{% import "devices.j2" as dev -%}
{% set n = "sky130_fd_pr__nfet_01v8" -%}
{% set p = "sky130_fd_pr__pfet_01v8" -%}
.subckt qunit VDD VSS OUTP OUTN NB PB EN ENB
{{ dev.pair("Mx", n, "OUTP", "OUTN", "OUTN", "OUTP", "TAIL", "VSS", q.pair) }}
{{ dev.fet("Msw", n, "TAIL", "EN", "TS", "VSS", q.switch) }}
{{ dev.fet("Mt", n, "TS", "NB", "VSS", "VSS", q.tail) }}
{{ dev.pair("Mp", p, "OUTP", "OUTN", "PB", "PB", "PS", "VDD", q.source) }}
{{ dev.fet("Mpsw", p, "PS", "ENB", "VDD", "VDD", q.source_switch) }}
.ends
