* char_transfer: DC transfer and input capacitance of the biquad's cells with the real bias and feedback, corner {{ corner }}
.lib "{{ models }}" {{ process }}
.temp {{ temp }}
* More Newton steps a sweep point before ngspice falls back to stepping or a
* transient op, whose point need not sit on the curve.
.option reltol=1e-6 abstol=1e-15 vntol=1e-9 itl1=500 itl2=500
* The Q unit has no dummies of its own in the array. Their junctions put ngspice's
* gmin of 1e-12 S on the unit's tail and source nodes, and without it Newton
* stalls there at some points of the sweep (near zero drive at fs and -40 C, at
* -30 mV at ss and -40 C). The same 1e-12 S from every node to ground holds them,
* and moves the unit's current by under 1e-4 of its own.
.option rshunt=1e12
{% if seed is defined %}
.option seed={{ seed }}
{% endif %}

{{ library }}

* supply, reference current from its own supply, trim off
VDD VDD 0 {{ vdd }}
VREF REF 0 1.8
IREF REF IREF {{ iref }}
XBIAS VDD 0 IREF VCM NB_I PB_I NB_L PB_L NB_N PB_N NB_C NB PB bias

* differential drive, about the input common mode for the transconductors
VID VID 0 dc 0 ac 1
VCMI CMI 0 {{ hold }}
EGP GP CMI VID 0 0.5
EGN GN CMI VID 0 -0.5

{% for ota in otas %}
* {{ ota.cell }}: outputs tied through the ammeters to one node, which the feedback sets
VG{{ ota.name }}P GP I{{ ota.name }}P 0
VG{{ ota.name }}N GN I{{ ota.name }}N 0
X{{ ota.name }} VDD 0 I{{ ota.name }}P I{{ ota.name }}N O{{ ota.name }}P O{{ ota.name }}N {{ ota.nb }} {{ ota.pb }} C{{ ota.name }} {{ ota.cell }}
XC{{ ota.name }} VDD 0 O{{ ota.name }}P O{{ ota.name }}N VCM NB_C C{{ ota.name }} cmfb
VD{{ ota.name }}P M{{ ota.name }} O{{ ota.name }}P 0
VD{{ ota.name }}N M{{ ota.name }} O{{ ota.name }}N 0
RH{{ ota.name }} M{{ ota.name }} H{{ ota.name }} 1e15
VH{{ ota.name }} H{{ ota.name }} 0 {{ hold }}

{% endfor %}
* Q cells, outputs driven about the common mode that the loss cell's feedback holds
EOCM OCM 0 M{{ common }} 0 1
EQP QP OCM VID 0 0.5
EQN QN OCM VID 0 -0.5
VEN EN 0 {{ vdd }}
VENB ENB 0 0
{% for cell in qcells %}
VD{{ cell.name }}P QP O{{ cell.name }}P 0
VD{{ cell.name }}N QN O{{ cell.name }}N 0
X{{ cell.name }} VDD 0 O{{ cell.name }}P O{{ cell.name }}N NB PB{% if cell.cell == "qunit" %} EN ENB{% endif %} {{ cell.cell }}
{% endfor %}

.control
set wr_singlescale
set wr_vecnames
set numdgt=12

* Newton fails at every sweep point while the output node floats on the feedback
* loop, so each node is held at the common mode its feedback sets at zero drive.
op
{% for ota in otas %}
let cm_{{ ota.name }} = v(M{{ ota.name }})
print cm_{{ ota.name }}
alter @VH{{ ota.name }}[dc] = $&cm_{{ ota.name }}
alter @RH{{ ota.name }}[resistance] = 1
{% endfor %}
let cm_vcm = v(VCM)
print cm_vcm

* capacitance per side against differential bias, both signs: the transconductors'
* inputs, and the Q cells across their outputs
{% for bias in biases %}
alter @VID[dc] = {{ bias.vid }}
ac lin 1 {{ frequency }} {{ frequency }}
{% for ota in otas %}
let c_{{ ota.name }}_{{ bias.index }} = imag(i(VG{{ ota.name }}P) - i(VG{{ ota.name }}N)) / (2 * pi * {{ frequency }})
print c_{{ ota.name }}_{{ bias.index }}
{% endfor %}
{% for cell in qcells %}
let c_{{ cell.name }}_{{ bias.index }} = imag(i(VD{{ cell.name }}P) - i(VD{{ cell.name }}N)) / (2 * pi * {{ frequency }})
print c_{{ cell.name }}_{{ bias.index }}
{% endfor %}
{% endfor %}
alter @VID[dc] = 0

* transfer
dc VID {{ sweep.start }} {{ sweep.stop }} {{ sweep.step }}
wrdata {{ transfer }}{% for cell in otas + qcells %} i(VD{{ cell.name }}P) i(VD{{ cell.name }}N){% endfor %}

.endc
.end
