arcrx dc: output offset and common mode across the DC photocurrent, high range

.include channel.inc
.include host.inc

vdd vdd 0 {vdd}
vload vload 0 {vdd}
vsub sub! 0 0

iph 0 node dc 0
rs node in 50
xdut in outp outn 0 trim1 trim0 iref rmon vdd 0 arcrx
iref vdd iref 50u
xload outp outn vload cml_load

.control
dc iph 0 500u 25u
let differential = v(outp) - v(outn)
let common = (v(outp) + v(outn)) / 2
let offset_mv = 1000 * vecmax(abs(differential))
let vcm_drop_v = v(vdd)[0] - vecmin(common)
let ctrl_zero_v = v(xdut.ctrl)[0]
let ctrl_full_v = v(xdut.ctrl)[length(differential) - 1]
let ctrl_low_margin_v = vecmin(v(xdut.ctrl)) - 0.25
let ctrl_high_margin_v = v(vdd)[0] - 0.3 - vecmax(v(xdut.ctrl))
let fcg_out_v = v(xdut.xcore.fcg_out)[0]
let pa_common_v = (v(xdut.pa_p)[0] + v(xdut.pa_n)[0]) / 2
print offset_mv vcm_drop_v ctrl_zero_v ctrl_full_v ctrl_low_margin_v ctrl_high_margin_v fcg_out_v pa_common_v
let trim_code_dc = 3 * (v(trim1)[0] gt 0.5) + (v(trim0)[0] gt 0.5) * (1 - 2 * (v(trim1)[0] gt 0.5))
let rmon_v = v(rmon)[0]
print trim_code_dc rmon_v
.endc
.end
