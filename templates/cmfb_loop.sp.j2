* cmfb_loop: the biquad's nodes at DC with every load, and the common-mode loop of each node broken at its control line, case {{ case.name }}, corner {{ corner }}
.lib "{{ models }}" {{ process }}
.temp {{ temp }}

{{ library }}

* supplies and reference
vdd VDD 0 {{ vdd }}
vref REF 0 {{ reference_supply }}
iref REF IREF {{ iref }}u
xbias VDD 0 IREF VCM NB_I PB_I NB_L PB_L NB_N PB_N NB_C NB PB bias

* input at its common mode
vinp INP 0 {{ input_cm }}
vinn INN 0 {{ input_cm }}

* transconductors, with gm_w2 and gm_q crossed onto BP
xin VDD 0 INP INN BPP BPN NB_N PB_N CMC_BP_LOAD gm_in
xw1 VDD 0 BPP BPN LPP LPN NB_I PB_I CMC_LP_LOAD gm_w1
xw2 VDD 0 LPP LPN BPN BPP NB_I PB_I CMC_BP_LOAD gm_w2
xq VDD 0 BPP BPN BPN BPP NB_L PB_L CMC_BP_LOAD gm_q

* Q base and bank, {{ case.units }} of {{ units }} units on. Units in one state
* are alike, so each state is one instance multiplied by its count.
xbase VDD 0 BPP BPN NB PB qbase
von ON 0 {{ vdd }}
voff OFF 0 0
{% if case.units %}
xu_on VDD 0 BPP BPN NB PB ON OFF qunit m={{ case.units }}
{% endif %}
{% if case.units < units %}
xu_off VDD 0 BPP BPN NB PB OFF ON qunit m={{ units - case.units }}
{% endif %}

* F banks, the centre taps at {{ case.tap }} V
vtap TAP 0 {{ case.tap }}
{% for node in ("BP", "LP") %}
xf{{ node | lower }} {{ node }}P {{ node }}N TAP 0 funit m={{ funits }}
{% endfor %}

* fixed capacitors, the plates of each node laid in opposite senses
{% for node in mim %}
{% for plate in range(node.plates) %}
{% if plate % 2 %}
xm{{ node.name | lower }}{{ plate }} {{ node.name }}N {{ node.name }}P sky130_fd_pr__cap_mim_m3_1 W={{ node.w }} L={{ node.l }}
{% else %}
xm{{ node.name | lower }}{{ plate }} {{ node.name }}P {{ node.name }}N sky130_fd_pr__cap_mim_m3_1 W={{ node.w }} L={{ node.l }}
{% endif %}
{% endfor %}
{% endfor %}

* output loads
{% for net in ("BPP", "BPN", "LPP", "LPN") %}
c{{ net | lower }} {{ net }} 0 {{ load }}
{% endfor %}

* common-mode feedback, each control line broken between the diode and the loads
xcbp VDD 0 BPP BPN VCM NB_C CMC_BP cmfb
xclp VDD 0 LPP LPN VCM NB_C CMC_LP cmfb
{% for node in ("BP", "LP") %}
vbreak_{{ node | lower }} CMC_{{ node }}_LOAD CMC_{{ node }} DC 0 AC 0
iinject_{{ node | lower }} 0 CMC_{{ node }} DC 0 AC 0
{% endfor %}

.control
set numdgt=10
set wr_singlescale
set wr_vecnames
op
{% for probe in probes %}
let {{ probe.name }}_vds = @m.{{ probe.path }}.m{{ probe.model }}[vds]
let {{ probe.name }}_vdsat = @m.{{ probe.path }}.m{{ probe.model }}[vdsat]
let {{ probe.name }}_id = @m.{{ probe.path }}.m{{ probe.model }}[id]
{% endfor %}
let vcm = v(VCM)
let cm_bp = (v(BPP) + v(BPN)) / 2
let cm_lp = (v(LPP) + v(LPN)) / 2
let dm_bp = v(BPP) - v(BPN)
let dm_lp = v(LPP) - v(LPN)
let cmc_bp = v(CMC_BP)
let cmc_lp = v(CMC_LP)

* Middlebrook's double injection: a voltage run and a current run at each break
{% for node in ("bp", "lp") %}
alter @vbreak_{{ node }}[acmag] = 1
ac dec {{ sweep.per_decade }} {{ sweep.start }} {{ sweep.stop }}
wrdata {{ node }}_voltage.dat v(CMC_{{ node | upper }}) v(CMC_{{ node | upper }}_LOAD)
alter @vbreak_{{ node }}[acmag] = 0
alter @iinject_{{ node }}[acmag] = 1
ac dec {{ sweep.per_decade }} {{ sweep.start }} {{ sweep.stop }}
wrdata {{ node }}_current.dat i(vbreak_{{ node }})
alter @iinject_{{ node }}[acmag] = 0
{% endfor %}

* Printed last, because ngspice writes its notes unbuffered and a note of a
* later analysis could otherwise land inside a printed line.
setplot op1
print vcm cm_bp cm_lp dm_bp dm_lp cmc_bp cmc_lp
{% for probe in probes %}
print {{ probe.name }}_vds {{ probe.name }}_vdsat {{ probe.name }}_id
{% endfor %}
.endc
.end
