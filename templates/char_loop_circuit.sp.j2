{#- The two-integrator loop of the real cells, shared by the AC and transient decks. -#}
.lib "{{ models }}" {{ process }}
.temp {{ temp }}

{{ library }}

* supplies, IREF from its own supply, gm_in's inputs held
vdd vdd 0 {{ vdd }}
vref ref 0 {{ vdd }}
iref ref iref {{ iref }}u
vin in 0 {{ hold }}

xbias vdd 0 iref vcm nb_i pb_i nb_l pb_l nb_n pb_n nb_c nb pb bias

* integrators, BP to LP and LP back to BP inverted
xw1 vdd 0 bpp bpn lpp lpn nb_i pb_i cmc_lp gm_w1
xw2 vdd 0 lpp lpn bpn bpp nb_i pb_i cmc_bp gm_w2

* loss, input and Q cells on BP
xq vdd 0 bpp bpn bpn bpp nb_l pb_l cmc_bp gm_q
xin vdd 0 in in bpp bpn nb_n pb_n cmc_bp gm_in
xbase vdd 0 bpp bpn nb pb qbase
{% for index in range(units) %}
xu{{ index }} vdd 0 bpp bpn nb pb vdd 0 qunit
{% endfor %}

* common-mode feedback of each node
xcmbp vdd 0 bpp bpn vcm nb_c cmc_bp cmfb
xcmlp vdd 0 lpp lpn vcm nb_c cmc_lp cmfb

* node capacitance of the parts not in this bench
{% for node in ("bp", "lp") %}
c{{ node }}_mim {{ node }}p {{ node }}n {{ caps[node].mim }}
c{{ node }}_p {{ node }}p 0 {{ caps[node].side }}
c{{ node }}_n {{ node }}n 0 {{ caps[node].side }}
{% endfor %}
