arcrx model reference: the channel's own high-range transimpedance on transistors

.include model.inc

vdd vdd 0 {vdd}
vload vload 0 {vdd}
vsub sub! 0 0
vpattern pattern 0 0

xhigh pattern outp outn 0 vdd vload trim1 trim0 rmon lane acmag=1

.control
ac dec 40 1e6 60e9
let zt_high = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata channel.dat zt_high
.endc
.end
