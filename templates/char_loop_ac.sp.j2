* char_loop_ac: small-signal response of BP to a differential current into BP
{% include "char_loop_circuit.sp.j2" %}

iacp 0 bpp dc 0 ac 0.5n
iacn 0 bpn dc 0 ac -0.5n

.control
set numdgt=12
set wr_singlescale
set wr_vecnames
op
print v(bpp) v(bpn) v(lpp) v(lpn) v(vcm)
let op_bp_cm = (v(bpp) + v(bpn)) / 2
let op_bp_diff = v(bpp) - v(bpn)
let op_lp_cm = (v(lpp) + v(lpn)) / 2
let op_lp_diff = v(lpp) - v(lpn)
print op_bp_cm op_bp_diff op_lp_cm op_lp_diff
ac lin {{ sweep.points }} {{ sweep.start }} {{ sweep.stop }}
let bp = v(bpp) - v(bpn)
wrdata {{ response }} real(bp) imag(bp)
.endc
.end
