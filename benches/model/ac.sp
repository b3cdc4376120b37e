arcrx model blocks: small-signal response at each stage of the channel in both ranges

.include model.inc

vdd vdd 0 {vdd}
vload vload 0 {vdd}
vsub sub! 0 0
vpattern pattern 0 0
vlow low 0 {vdd}

xhigh pattern outp_high outn_high 0 vdd vload trim1 trim0 rmon lane acmag=1
xlow pattern outp_low outn_low low vdd vload trim1 trim0 rmon_low lane acmag=1
crmon_low rmon_low 0 5f

.control
ac dec 40 1e7 60e9
let s = j(2 * pi * frequency)
set wr_singlescale
set wr_vecnames

* current into the channel's input pin: the 50 ohm series resistor, less the 25 fF of bump and wire at the pin
let v_in = v(xhigh.in)
let i_core = (v(xhigh.xpd.node) - v_in) / 50 - s * 25f * v_in
let v_fcg = v(xhigh.xdut.xcore.fcg_out) - v(xhigh.xdut.xcore.fcg_ref)
let v_pa = v(xhigh.xdut.pa_p) - v(xhigh.xdut.pa_n)
let v_out = v(outp_high) - v(outn_high)
wrdata ac_high.dat i_core v_in v_fcg v_pa v_out

let v_in = v(xlow.in)
let i_core = (v(xlow.xpd.node) - v_in) / 50 - s * 25f * v_in
let v_fcg = v(xlow.xdut.xcore.fcg_out) - v(xlow.xdut.xcore.fcg_ref)
let v_pa = v(xlow.xdut.pa_p) - v(xlow.xdut.pa_n)
let v_out = v(outp_low) - v(outn_low)
wrdata ac_low.dat i_core v_in v_fcg v_pa v_out
.endc
.end
