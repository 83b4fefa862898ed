* char_loop_probe: the loop of char_loop_circuit with an ammeter on every pin that meets BP or LP, {{ mode }}
.lib "{{ models }}" {{ process }}
.temp {{ temp }}
* The loop's f0 moves by 0.08 % between operating points that the default
* tolerances accept, so Newton runs to these tighter ones. trtol keeps the
* step at its maximum, as in char_loop_tran.
.option reltol=1e-6 abstol=1e-15 vntol=1e-9 itl1=500 trtol=1e4

{{ library }}

* supplies, IREF from its own supply, gm_in's inputs held
vdd vdd 0 {{ vdd }}
vref ref 0 {{ vdd }}
iref ref iref {{ iref }}u
vin in 0 {{ hold }}

xbias vdd 0 iref vcm nb_i pb_i nb_l pb_l nb_n pb_n nb_c nb pb bias

* Each port meets its node through two 0 V ammeters; i(va_<port>p) is the
* current drawn from the node's plus net.
{% for port in ports %}
va_{{ port.name }}p {{ port.node }}p {{ port.name }}p 0
va_{{ port.name }}n {{ port.node }}n {{ port.name }}n 0
{% endfor %}

* integrators, BP to LP and LP back to BP inverted
xw1 vdd 0 w1ip w1in w1op w1on nb_i pb_i cmc_lp gm_w1
xw2 vdd 0 w2ip w2in w2on w2op nb_i pb_i cmc_bp gm_w2

* loss, input and Q cells on BP
xq vdd 0 qip qin qon qop nb_l pb_l cmc_bp gm_q
xin vdd 0 in in ginp ginn nb_n pb_n cmc_bp gm_in
xbase vdd 0 basep basen nb pb qbase
{% for index in range(units) %}
xu{{ index }} vdd 0 unitsp unitsn nb pb vdd 0 qunit
{% endfor %}

* common-mode feedback of each node
xcmbp vdd 0 cmbpp cmbpn vcm nb_c cmc_bp cmfb
xcmlp vdd 0 cmlpp cmlpn vcm nb_c cmc_lp cmfb

* node capacitance of the parts not in this bench
{% for node in ("bp", "lp") %}
c{{ node }}_mim c{{ node }}p c{{ node }}n {{ caps[node].mim }}
c{{ node }}_p c{{ node }}p 0 {{ caps[node].side }}
c{{ node }}_n c{{ node }}n 0 {{ caps[node].side }}
{% endfor %}

{{ nodeset }}

{% if mode == "tran" %}
* Without uic the first operating point holds these nodes.
.ic v(bpp)={{ start.bpp }} v(bpn)={{ start.bpn }} v(lpp)={{ start.lpp }} v(lpn)={{ start.lpn }}
.options method=trap

.control
set numdgt=15
set wr_singlescale
set wr_vecnames
save bpp bpn lpp lpn{% for port in ports %} i(va_{{ port.name }}p) i(va_{{ port.name }}n){% endfor %}

tran {{ step }} {{ stop }} {{ keep }} {{ step }}
wrdata {{ waveform }} v(bpp) v(bpn) v(lpp) v(lpn){% for port in ports %} i(va_{{ port.name }}p) i(va_{{ port.name }}n){% endfor %}

.endc
{% elif mode == "op" %}
* Each node's two nets shorted, which breaks the loop for the differential signal alone
vsbp bpp bpn 0
vslp lpp lpn 0

* Newton from scratch fails at the tight tolerances, so the first solution is
* found at ngspice's own and then solved again at the tight ones. Its node
* voltages are the .nodeset of every later run.
.control
set numdgt=15
option reltol=1e-3 abstol=1e-12 vntol=1e-6
op
option reltol=1e-6 abstol=1e-15 vntol=1e-9
op
let cm_bp = (v(bpp) + v(bpn)) / 2
let cm_lp = (v(lpp) + v(lpn)) / 2
print cm_bp cm_lp
set filetype=ascii
write {{ raw }} all
.endc
{% else %}
* Each net held at its node's common mode, with a differential AC drive on one node at a time
{% for net in ("bpp", "bpn", "lpp", "lpn") %}
vf{{ net }} {{ net }} 0 dc {{ modes[net[:2]] }} ac 0
{% endfor %}

.control
set numdgt=15
set wr_singlescale
set wr_vecnames
{% for drive in ("bp", "lp") %}
{% for net in ("bpp", "bpn", "lpp", "lpn") %}
alter @vf{{ net }}[acmag] = {{ 0.5 if net[:2] == drive else 0 }}
alter @vf{{ net }}[acphase] = {{ 180 if net[2] == "n" else 0 }}
{% endfor %}
ac lin {{ sweep.points }} {{ sweep.start }} {{ sweep.stop }}
wrdata {{ drive }}.dat{% for port in ports %} i(va_{{ port.name }}p) i(va_{{ port.name }}n){% endfor %}

{% endfor %}
.endc
{% endif %}
.end
