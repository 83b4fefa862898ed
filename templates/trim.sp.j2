* trim: analog Q trim on BP, up to two units of the Q unit's kind, steered by QTRIM against VCM
{% import "devices.j2" as dev -%}
{% set n = "sky130_fd_pr__nfet_01v8" -%}
{% set p = "sky130_fd_pr__pfet_01v8" -%}
.subckt trim VDD VSS OUTP OUTN NB VCM QTRIM
* leg of two unit tails, steered between the pfet diode and VDD
{{ dev.fet("Mleg", n, "CS", "NB", "VSS", "VSS", t.tail, false) }}
{{ dev.fet("Mon", n, "PT", "QTRIM", "CS", "VSS", steer, false) }}
{{ dev.fet("Moff", n, "VDD", "VCM", "CS", "VSS", steer, false) }}

* The diode is both sources' worth, so each source carries half the steered
* current, and the replica hands the whole of it to the tail's diode. That
* diode takes its gate above a replica of the pair with its gates at VCM, so
* that its drain sits where the tail's does; the nfet diode Mc lifts the
* replica's drain near the sources' own. The tail then carries what the
* sources supply at every corner.
{{ dev.fet("Md_PT", p, "PT", "PT", "VDD", "VDD", sources, false) }}
{{ dev.fet("Mrep", p, "RC", "PT", "VDD", "VDD", sources, false) }}
{{ dev.fet("Mc", n, "RC", "RC", "NBT", "VSS", t.tail, false) }}
{{ dev.fet("Mrp", n, "NBT", "VCM", "RD", "VSS", pair, false) }}
{{ dev.fet("Md_NBT", n, "RD", "NBT", "VSS", "VSS", t.tail, false) }}

* trim pair, its tail and its sources
{{ dev.pair("Mx", n, "OUTP", "OUTN", "OUTN", "OUTP", "TAIL", "VSS", t.pair, false) }}
{{ dev.fet("Mt", n, "TAIL", "NBT", "VSS", "VSS", t.tail, false) }}
{{ dev.pair("Mp", p, "OUTP", "OUTN", "PT", "PT", "VDD", "VDD", t.source, false) }}
.ends
