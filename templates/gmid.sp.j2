* gmid: gate sweep of single-finger nfet_01v8 and pfet_01v8 devices, corner {{ corner }}
.lib {{ models }} {{ process }}
.temp {{ temp }}
.option reltol=1e-6 abstol=1e-16 vntol=1e-9

* the pfet gate sits VGS below VDD, so one sweep serves both kinds
VGS G 0 0
VDD VDD 0 {{ vdd }}
EGP GP VDD G 0 -1
VDN DN 0 {{ vds_n }}
VDP DP 0 {{ vdd - vsd_p }}

{% for device in devices %}
{% if device.model == "nfet_01v8" %}
X{{ device.name }} DN G 0 0 sky130_fd_pr__nfet_01v8 W={{ device.w }} L={{ device.l }} nf=1 ad={{ device.ad }} as={{ device.ad }} pd={{ device.pd }} ps={{ device.pd }}
{% else %}
X{{ device.name }} DP GP VDD VDD sky130_fd_pr__pfet_01v8 W={{ device.w }} L={{ device.l }} nf=1 ad={{ device.ad }} as={{ device.ad }} pd={{ device.pd }} ps={{ device.pd }}
{% endif %}
{% endfor %}

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
{% for device in devices %}
save{% for parameter in parameters %} @m.x{{ device.name }}.msky130_fd_pr__{{ device.model }}[{{ parameter }}]{% endfor %}

{% endfor %}
dc VGS 0 {{ vdd }} {{ step }}
{% for device in devices %}
wrdata {{ device.file }}{% for parameter in parameters %} @m.x{{ device.name }}.msky130_fd_pr__{{ device.model }}[{{ parameter }}]{% endfor %}

{% endfor %}
.endc
.end
