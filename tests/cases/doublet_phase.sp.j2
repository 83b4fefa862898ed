* doublet_phase: one integrator doublet, outputs held, transconductance at 10.7 MHz
{% set n = "sky130_fd_pr__nfet_01v8" -%}
.lib "{{ models }}" {{ process }}
.temp {{ temp }}

vcm cm 0 0.9
vp gp cm dc 0 ac 0.5
vn gn cm dc 0 ac -0.5
vop op 0 0.9
von on 0 0.9

xbig_a op gp ta 0 {{ n }} W={{ big.w }} L={{ big.l }} m={{ big.m }}
xsmall_a on gn ta 0 {{ n }} W={{ small.w }} L={{ small.l }} m={{ small.m }}
xsmall_b op gp tb 0 {{ n }} W={{ small.w }} L={{ small.l }} m={{ small.m }}
xbig_b on gn tb 0 {{ n }} W={{ big.w }} L={{ big.l }} m={{ big.m }}
ita ta 0 {{ current }}u
itb tb 0 {{ current }}u

.control
set numdgt=10
ac lin 1 10.7meg 10.7meg
let y = i(von) - i(vop)
let y_real = real(y)
let y_imag = imag(y)
print y_real y_imag
.endc
.end
