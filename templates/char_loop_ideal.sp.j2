* char_loop_ideal: two ideal transconductors and capacitors resonating at f0, for the integration error alone
.param gm = {{ "%.12e" | format(gm) }}

ga a 0 b 0 {gm}
gb 0 b a 0 {gm}
ca a 0 {{ capacitance }}
cb b 0 {{ capacitance }}
* DC paths for the operating point, far too large to damp the loop
ra a 0 1e15
rb b 0 1e15

.ic v(a)={{ amplitude }} v(b)=0
.options method=trap

.control
set numdgt=15
set wr_singlescale
set wr_vecnames
tran {{ step }} {{ stop }} 0 {{ step }} uic
let bp = v(a)
wrdata {{ waveform }} bp
rusage all
.endc
.end
