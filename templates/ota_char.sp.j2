* ota_char: transconductance and output conductance of each transconductor part with the real bias cell, corner {{ corner }}
.lib "{{ models }}" {{ process }}
.temp {{ temp }}

{{ library }}

* supplies and reference
vdd VDD 0 {{ vdd }}
vref REF 0 {{ reference_supply }}
iref REF IREF {{ iref }}u
xbias VDD 0 IREF VCM NB_I PB_I NB_L PB_L NB_N PB_N NB_C NB PB bias

* common modes: the nodes' own from a buffered copy of VCM, and the input's
ecm NODE_CM 0 VCM 0 1
vinput INPUT_CM 0 {{ input_cm }}

{% for ota in otas %}
* {{ ota.name }}: {% if ota.hold == "cmfb" %}outputs AC-shorted through {{ short }} F, the DC left to its own cmfb{% else %}outputs held at the node's common mode{% endif %}

vinp_{{ ota.name }} INP_{{ ota.name }} {{ ota.common }} DC 0 AC 0.5
vinn_{{ ota.name }} INN_{{ ota.name }} {{ ota.common }} DC 0 AC 0.5 180
x{{ ota.name }} VDD 0 INP_{{ ota.name }} INN_{{ ota.name }} OUTP_{{ ota.name }} OUTN_{{ ota.name }} {{ ota.nb }} {{ ota.pb }} CMC_{{ ota.name }} {{ ota.name }}
{% if ota.hold == "cmfb" %}
vp_{{ ota.name }} OUTP_{{ ota.name }} SP_{{ ota.name }} DC 0 AC 0
vn_{{ ota.name }} OUTN_{{ ota.name }} SN_{{ ota.name }} DC 0 AC 0 180
csp_{{ ota.name }} SP_{{ ota.name }} 0 {{ short }}
csn_{{ ota.name }} SN_{{ ota.name }} 0 {{ short }}
xcmfb_{{ ota.name }} VDD 0 OUTP_{{ ota.name }} OUTN_{{ ota.name }} VCM NB_C CMC_{{ ota.name }} cmfb
{% else %}
vp_{{ ota.name }} OUTP_{{ ota.name }} NODE_CM DC 0 AC 0
vn_{{ ota.name }} OUTN_{{ ota.name }} NODE_CM DC 0 AC 0 180
{% endif %}

{% endfor %}
.control
set numdgt=10
op
let vcm = v(VCM)
{% for ota in otas %}
let {{ ota.name }}_cm = (v(OUTP_{{ ota.name }}) + v(OUTN_{{ ota.name }})) / 2
{% endfor %}

* transconductance, outputs shorted
{% for band, frequency in frequencies.items() %}
ac lin 1 {{ frequency }} {{ frequency }}
{% for ota in otas %}
let {{ ota.name }}_gm_{{ band }} = mag(i(vp_{{ ota.name }}) - i(vn_{{ ota.name }}))
let {{ ota.name }}_phase_{{ band }} = 180 / pi * ph(i(vp_{{ ota.name }}) - i(vn_{{ ota.name }}))
{% endfor %}
{% endfor %}

* output conductance per side, outputs driven apart by 1 V with the inputs still
{% for ota in otas %}
alter @vinp_{{ ota.name }}[acmag] = 0
alter @vinn_{{ ota.name }}[acmag] = 0
alter @vp_{{ ota.name }}[acmag] = 0.5
alter @vn_{{ ota.name }}[acmag] = 0.5
{% endfor %}
{% for band, frequency in frequencies.items() %}
ac lin 1 {{ frequency }} {{ frequency }}
{% for ota in otas %}
let {{ ota.name }}_gout_{{ band }} = -real(i(vp_{{ ota.name }}) - i(vn_{{ ota.name }}))
{% endfor %}
{% endfor %}

* Gathered into the op plot and printed last, because ngspice writes its notes
* unbuffered and a note of a later analysis could otherwise land inside a printed line.
setplot op1
{% set runs = frequencies | length %}
{% for band in frequencies %}
{% set run = loop.index %}
{% for ota in otas %}
let {{ ota.name }}_gm_{{ band }} = ac{{ run }}.{{ ota.name }}_gm_{{ band }}
let {{ ota.name }}_phase_{{ band }} = ac{{ run }}.{{ ota.name }}_phase_{{ band }}
let {{ ota.name }}_gout_{{ band }} = ac{{ runs + run }}.{{ ota.name }}_gout_{{ band }}
{% endfor %}
{% endfor %}
print vcm{% for ota in otas %} {{ ota.name }}_cm{% endfor %}

{% for ota in otas %}
print{% for band in frequencies %} {{ ota.name }}_gm_{{ band }} {{ ota.name }}_phase_{{ band }} {{ ota.name }}_gout_{{ band }}{% endfor %}

{% endfor %}
.endc
.end
