* biquad testbench, corner {{ corner }}
{{ header }}
.include "{{ netlist }}"

* supply, IREF from its own supply, input common mode
vdd vdd 0 {{ vdd }}
vref ref 0 {{ vdd }}
iref ref iref {{ iref }}u
vcm cm 0 {{ vdd / 2 }}

* Differential drive by default; the bench sets both AC magnitudes for the
* common-mode run.
vinp inp cm dc 0 ac 0.5
vinn inn cm dc 0 ac 0.5 180

* codes and trim, all low
{% for pin in pins %}
v{{ pin | lower }} {{ pin | lower }} 0 0
{% endfor %}

xdut vdd 0 inp inn bpp bpn lpp lpn iref {{ pins | join(" ") | lower }} biquad

* Noise currents across each node's pair, off until a bench sets them. A zero
* step keeps them from breaking the transient.
inbp bpn bpp dc 0 ac 0 trnoise(0 0 0 0)
inlp lpn lpp dc 0 ac 0 trnoise(0 0 0 0)

* loads
{% for net in ("bpp", "bpn", "lpp", "lpn") %}
cl_{{ net }} {{ net }} 0 {{ load }}
{% endfor %}

{% for net, volts in nodeset.items() %}
.nodeset v({{ net }})={{ volts }}
{% endfor %}
.end
