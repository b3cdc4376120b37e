arcrx loop: return ratio of the DC loop by voltage injection at the loop's sense inputs

.include channel.inc
.include host.inc

vdd vdd 0 {vdd}
vsub sub! 0 0
vlow low 0 {vdd}
vpattern pattern 0 0

xhigh_zero pattern outp_hz outn_hz 0 vdd trim1 trim0 rmon broken average=0
xhigh_full pattern outp_hf outn_hf 0 vdd trim1 trim0 rmon_hf broken average=500u
xlow_zero pattern outp_lz outn_lz low vdd trim1 trim0 rmon_lz broken average=0
xlow_full pattern outp_lf outn_lf low vdd trim1 trim0 rmon_lf broken average=500u

* monitors of the other lanes
crmon_hf rmon_hf 0 5f
crmon_lz rmon_lz 0 5f
crmon_lf rmon_lf 0 5f

.control
ac dec 20 100 1g
let return_high_zero = -(v(outp_hz) - v(outn_hz)) / (v(xhigh_zero.senp) - v(xhigh_zero.senn))
let return_high_full = -(v(outp_hf) - v(outn_hf)) / (v(xhigh_full.senp) - v(xhigh_full.senn))
let return_low_zero = -(v(outp_lz) - v(outn_lz)) / (v(xlow_zero.senp) - v(xlow_zero.senn))
let return_low_full = -(v(outp_lf) - v(outn_lf)) / (v(xlow_full.senp) - v(xlow_full.senn))
set wr_singlescale
set wr_vecnames
wrdata loop.dat return_high_zero return_high_full return_low_zero return_low_full
.endc
.end
