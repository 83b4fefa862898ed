* qunit_ac: differential impedance of one Q-bank unit at 10.7 MHz, unit enabled
{% set n = "sky130_fd_pr__nfet_01v8" -%}
{% set p = "sky130_fd_pr__pfet_01v8" -%}
.lib "{{ models }}" {{ corner }}
.include "{{ netlist }}"

Xdut vdd 0 outp outn nb pb en enb qunit

* supplies and bit
vdd vdd 0 1.8
vref ref 0 1.8
ven en 0 1.8
venb enb 0 0

* bias references, one-to-one with the tail and the pfet sources
inb ref nb {{ tail }}u
Xnref nb nb 0 0 {{ n }} W={{ q.tail.w }} L={{ q.tail.l }}
ipb pb 0 {{ source }}u
Xpref pb pb ref ref {{ p }} W={{ q.source.w }} L={{ q.source.l }}

* The outputs are held at 0.9 V through 1 kH chokes rather than resistors, so the
* DC point is pinned and the feed loads the unit by less than 1e-4 at 10.7 MHz.
vcm cm 0 0.9
lp cm outp 1k
ln cm outn 1k

* differential test current
iacp 0 outp dc 0 ac 1
iacn 0 outn dc 0 ac -1

.control
set numdgt=15
op
let icell = -i(vdd)
print icell
ac dec 10 1meg 100meg
let zdiff = v(outp) - v(outn)
let zm = mag(zdiff)
let zp = 180 / pi * ph(zdiff)
meas ac zmag find zm at=10.7meg
meas ac zphase find zp at=10.7meg
rusage netloadtime
.endc
.end
