arcrx response: transimpedance of the channel in both ranges from 1 kHz, down through the DC loop's high-pass corner

.include channel.inc
.include host.inc

vdd vdd 0 {vdd}
vload vload 0 {vdd}
vsub sub! 0 0
vpattern pattern 0 0
vlow low 0 {vdd}

xhigh pattern outp_high outn_high 0 vdd vload trim1 trim0 rmon lane acmag=1
xlow pattern outp_low outn_low low vdd vload trim1 trim0 rmon_low lane acmag=1
crmon_low rmon_low 0 5f

.control
ac dec 40 1e3 60e9
let zt_high = v(outp_high) - v(outn_high)
let zt_low = v(outp_low) - v(outn_low)
set wr_singlescale
set wr_vecnames
wrdata response.dat zt_high zt_low
.endc
.end
