* cmfb: common-mode feedback of one node, two nfet pairs comparing P and N with VCM
{% import "devices.j2" as dev -%}
{% set n = "sky130_fd_pr__nfet_01v8" -%}
{% set p = "sky130_fd_pr__pfet_01v8" -%}
.subckt cmfb VDD VSS P N VCM NB CMC
* The VCM halves feed the diode, so a common mode above VCM lifts CMC and
* turns the controlled loads down. The P and N halves drain into a diode of
* their own, because a drain at VDD would pull more current through them and
* hold the node below VCM.
{{ dev.pair("Mp", n, "CMR", "CMC", "P", "VCM", "SP", "VSS", c.sense) }}
{{ dev.fet("Mtp", n, "SP", "NB", "VSS", "VSS", c.tail) }}
{{ dev.pair("Mn", n, "CMR", "CMC", "N", "VCM", "SN", "VSS", c.sense) }}
{{ dev.fet("Mtn", n, "SN", "NB", "VSS", "VSS", c.tail) }}
{{ dev.fet("Md", p, "CMC", "CMC", "VDD", "VDD", c.diode) }}
{{ dev.fet("Mdr", p, "CMR", "CMR", "VDD", "VDD", c.diode) }}
.ends
