arcrx psrr: differential output per volt of ripple on the channel supply, both ranges, photocurrent quiet

.include channel.inc
.include host.inc

* the next stage keeps its own quiet supply, and low_range follows the rippled supply as a logic one would
vdd vdd 0 dc {vdd} ac 1
vload vload 0 {vdd}
vsub sub! 0 0
vpattern pattern 0 0

xhigh pattern outp_high outn_high 0 vdd vload trim1 trim0 rmon lane
xlow pattern outp_low outn_low vdd vdd vload trim1 trim0 rmon_low lane
crmon_low rmon_low 0 5f

.control
ac dec 40 1e3 60e9
let ripple_high = (v(outp_high) - v(outn_high)) / v(vdd)
let ripple_low = (v(outp_low) - v(outn_low)) / v(vdd)
set wr_singlescale
set wr_vecnames
wrdata psrr.dat ripple_high ripple_low
.endc
.end
