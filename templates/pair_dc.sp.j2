* pair_dc: DC transfer of nfet differential pairs with ideal tails, corner {{ corner }}
.lib {{ models }} {{ corner }}
.temp {{ temperatures[0] }}
.option reltol=1e-6 abstol=1e-15 vntol=1e-9

* shared gate drive, 0.9 V common mode
VCM CM 0 0.9
VID VID 0 0
EGP GP CM VID 0 0.5
EGN GN CM VID 0 -0.5

{% for pair in pairs %}
* {{ pair.name }}
VD{{ pair.name }}P D{{ pair.name }}P 0 0.9
VD{{ pair.name }}N D{{ pair.name }}N 0 0.9
X{{ pair.name }}P D{{ pair.name }}P GP S{{ pair.name }} 0 sky130_fd_pr__nfet_01v8 W={{ pair.w }} L={{ pair.l }} nf={{ pair.fingers }}
X{{ pair.name }}N D{{ pair.name }}N GN S{{ pair.name }} 0 sky130_fd_pr__nfet_01v8 W={{ pair.w }} L={{ pair.l }} nf={{ pair.fingers }}
I{{ pair.name }} S{{ pair.name }} 0 {{ pair.tail }}

{% endfor %}
.control
set wr_singlescale
set wr_vecnames
set numdgt=15
{% for temperature in temperatures %}
option temp={{ temperature }}
dc VID {{ sweep.start }} {{ sweep.stop }} {{ sweep.step }}
{% for pair in pairs %}
wrdata {{ files[pair.name][temperature] }} i(VD{{ pair.name }}P) i(VD{{ pair.name }}N)
{% endfor %}
{% endfor %}
.endc
.end
