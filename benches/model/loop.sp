arcrx model blocks: return ratio of the DC loop at zero photocurrent in both ranges

.include model.inc

vdd vdd 0 {vdd}
vsub sub! 0 0
vlow low 0 {vdd}
vpattern pattern 0 0

xhigh pattern outp_high outn_high 0 vdd trim1 trim0 rmon broken
xlow pattern outp_low outn_low low vdd trim1 trim0 rmon_low broken
crmon_low rmon_low 0 5f

.control
ac dec 20 100 1g
let return_high = -(v(outp_high) - v(outn_high)) / (v(xhigh.senp) - v(xhigh.senn))
let return_low = -(v(outp_low) - v(outn_low)) / (v(xlow.senp) - v(xlow.senn))
set wr_singlescale
set wr_vecnames
wrdata loop.dat return_high return_low
.endc
.end
