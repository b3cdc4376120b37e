arcrx dc: output offset and common mode across the DC photocurrent, high range

.include channel.inc

vdd vdd 0 {vdd}
vload vload 0 {vdd}
vsub sub! 0 0

iph 0 node dc 0
rs node in 50
xdut in outp outn 0 iref vdd 0 arcrx
iref vdd iref 50u
xload outp outn vload cml_load

.control
op
let ctrl_zero_v = v(xdut.ctrl)
let m5_zero_ua = 1e6 * @n.xdut.xcore.xsig.xm5.nsg13_lv_nmos[ids]
let m5_replica_ua = 1e6 * @n.xdut.xcore.xrep.xm5.nsg13_lv_nmos[ids]
print ctrl_zero_v m5_zero_ua m5_replica_ua

* headroom: vds - vdsat of every pair and tail device
let headroom_pa_pair_mv = 1000 * min(@n.xdut.xcore.xpa.xm1.nsg13_lv_nmos[vsat], @n.xdut.xcore.xpa.xm2.nsg13_lv_nmos[vsat])
let headroom_pa_tail_mv = 1000 * min(@n.xdut.xcore.xpa.xm3.nsg13_lv_nmos[vsat], @n.xdut.xcore.xpa.xm4.nsg13_lv_nmos[vsat])
let headroom_buf_pair_mv = 1000 * min(@n.xdut.xbuf.xm1.nsg13_lv_nmos[vsat], @n.xdut.xbuf.xm2.nsg13_lv_nmos[vsat])
let headroom_buf_tail_mv = 1000 * @n.xdut.xbuf.xm3.nsg13_lv_nmos[vsat]
let headroom_min_mv = min(min(headroom_pa_pair_mv, headroom_pa_tail_mv), min(headroom_buf_pair_mv, headroom_buf_tail_mv))
let fcg_out_v = v(xdut.xcore.fcg_out)
let pa_common_v = (v(xdut.pa_p) + v(xdut.pa_n)) / 2
print headroom_pa_pair_mv headroom_pa_tail_mv headroom_buf_pair_mv headroom_buf_tail_mv headroom_min_mv fcg_out_v pa_common_v
dc iph 0 500u 25u
let differential = v(outp) - v(outn)
let common = (v(outp) + v(outn)) / 2
let offset_mv = 1000 * vecmax(abs(differential))
let vcm_drop_v = v(vdd)[0] - vecmin(common)
let ctrl_full_v = v(xdut.ctrl)[length(differential) - 1]
let ctrl_low_margin_v = vecmin(v(xdut.ctrl)) - 0.25
let ctrl_high_margin_v = v(vdd)[0] - 0.3 - vecmax(v(xdut.ctrl))
print offset_mv vcm_drop_v ctrl_full_v ctrl_low_margin_v ctrl_high_margin_v
.endc
.end
