* biquad: 10.7 MHz fully differential OTA-C bandpass biquad with its Q bank, trim and F banks
{{ library }}

.subckt biquad VDD VSS INP INN BPP BPN LPP LPN IREF {{ f_pins | join(" ") }} {{ q_pins | join(" ") }} QTRIM
xbias VDD VSS IREF VCM {{ lines | join(" ") }} PB bias

* integrators, BP to LP and LP back to BP inverted
xw1 VDD VSS BPP BPN LPP LPN NB_I PB_I CMC_LP gm_w1
xw2 VDD VSS LPP LPN BPN BPP NB_I PB_I CMC_BP gm_w2

* input, loss, base, Q bank and trim on BP
xin VDD VSS INP INN BPP BPN NB_N PB_N CMC_BP gm_in
xq VDD VSS BPP BPN BPN BPP NB_L PB_L CMC_BP gm_q
xbase VDD VSS BPP BPN NB PB qbase
xqbank VDD VSS BPP BPN NB PB {{ q_pins | join(" ") }} qbank
xtrim VDD VSS BPP BPN NB VCM QTRIM trim

* common-mode feedback of each node
xcmbp VDD VSS BPP BPN VCM NB_C CMC_BP cmfb
xcmlp VDD VSS LPP LPN VCM NB_C CMC_LP cmfb

* F banks, one code for both nodes
xfbp VDD VSS BPP BPN {{ f_pins | join(" ") }} fbank
xflp VDD VSS LPP LPN {{ f_pins | join(" ") }} fbank

* Fixed capacitors. Half the plates of each node have their top on P and half
* on N, so both nets carry the same bottom-plate load.
{% for plate in plates %}
XC{{ plate.name }} {{ plate.top }} {{ plate.bottom }} sky130_fd_pr__cap_mim_m3_1 W={{ plate.w }} L={{ plate.l }}
{% endfor %}
.ends
