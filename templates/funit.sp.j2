* funit: one F-bank unit, two nfet_01v8 MOScaps in series between P and N with the centre tap CT
{% set n = "sky130_fd_pr__nfet_01v8" -%}
{% set c = f.cap -%}
.subckt funit P N CT VSS
XCp CT P CT VSS {{ n }} W={{ c.w }} L={{ c.l }}
XCn CT N CT VSS {{ n }} W={{ c.w }} L={{ c.l }}
{% if dummies %}
XCd1 CT CT CT VSS {{ n }} W={{ c.w / c.fingers }} L={{ c.l }}
XCd2 CT CT CT VSS {{ n }} W={{ c.w / c.fingers }} L={{ c.l }}
{% endif %}
.ends
