* char_loop_tran: the loop started near its limit cycle, BP at its peak and LP crossing
{% include "char_loop_circuit.sp.j2" %}

* Without uic the first operating point holds these nodes, so every other
* node starts from a point consistent with them.
.ic v(bpp)={{ start.bpp }} v(bpn)={{ start.bpn }} v(lpp)={{ start.lpp }} v(lpn)={{ start.lpn }}
.options method=trap

.control
set numdgt=15
set wr_singlescale
set wr_vecnames
save bpp bpn lpp lpn
tran {{ step }} {{ stop }} 0 {{ step }}
let bp = v(bpp) - v(bpn)
let lp = v(lpp) - v(lpn)
wrdata {{ waveform }} bp lp
rusage all
.endc
.end
