arcrx device report: currents and saturation margins inside the blocks, high range, zero photocurrent

.include channel.inc
.include host.inc

vdd vdd 0 {vdd}
vload vload 0 {vdd}
vsub sub! 0 0

xpd in 0 photodiode acmag=1
xdut in outp outn 0 trim1 trim0 iref rmon vdd 0 arcrx
iref vdd iref 50u
xload outp outn vload cml_load

.control
op

* input stage
let r1_ohm = (v(vdd) - v(xdut.xcore.fcg_out)) / @n.xdut.xcore.xsig.xm1.nsg13_lv_nmos[ids]
let m5_zero_ua = 1e6 * @n.xdut.xcore.xsig.xm5.nsg13_lv_nmos[ids]
let m5_replica_ua = 1e6 * @n.xdut.xcore.xrep.xm5.nsg13_lv_nmos[ids]
let fcg_out_v = v(xdut.xcore.fcg_out)
print r1_ohm m5_zero_ua m5_replica_ua fcg_out_v

* vds - vdsat of pairs, tails and the ota folding sources
let headroom_pa_pair_mv = 1000 * min(@n.xdut.xcore.xpa.xm1.nsg13_lv_nmos[vsat], @n.xdut.xcore.xpa.xm2.nsg13_lv_nmos[vsat])
let headroom_pa_tail_mv = 1000 * min(@n.xdut.xcore.xpa.xm3.nsg13_lv_nmos[vsat], @n.xdut.xcore.xpa.xm4.nsg13_lv_nmos[vsat])
let headroom_buf_pair_mv = 1000 * min(@n.xdut.xbuf.xm1.nsg13_lv_nmos[vsat], @n.xdut.xbuf.xm2.nsg13_lv_nmos[vsat])
let headroom_buf_tail_mv = 1000 * @n.xdut.xbuf.xm3.nsg13_lv_nmos[vsat]
let headroom_ota_fold_mv = 1000 * min(@n.xdut.xloop.xm4.nsg13_lv_pmos[vsat], @n.xdut.xloop.xm5.nsg13_lv_pmos[vsat])
let pa_common_v = (v(xdut.pa_p) + v(xdut.pa_n)) / 2
let load_source_v = v(xload.tail)
print headroom_pa_pair_mv headroom_pa_tail_mv headroom_buf_pair_mv headroom_buf_tail_mv headroom_ota_fold_mv pa_common_v load_source_v

* share of the input current that reaches m1
ac lin 1 100e6 100e6
let i_in = (v(xpd.node) - v(in)) / 50
let m1_share = abs(v(xdut.xcore.fcg_out) / i_in) / op1.r1_ohm
print m1_share
.endc
.end
