arcrx ac: transimpedance, bandwidth and peaking of the signal and replica paths in both ranges

.include channel.inc
.include host.inc

vdd vdd 0 {vdd}
vload vload 0 {vdd}
vsub sub! 0 0
vpattern pattern 0 0
vlow low 0 {vdd}

* signal path
xhigh pattern outp_high outn_high 0 vdd vload trim1 trim0 rmon lane acmag=1
xlow pattern outp_low outn_low low vdd vload trim1 trim0 rmon_low lane acmag=1

* replica path, lit through the replica input by a photodiode of as many copies as the replica
xpdrh ref_high pattern photodiode acmag=1 m=4
xdrh sig_high pattern photodiode
xrhigh sig_high ref_high routp_high routn_high routp_high routn_high 0 vdd trim1 trim0 rmon_rhigh lane_open
xpdrl ref_low pattern photodiode acmag=1 m=4
xdrl sig_low pattern photodiode
xrlow sig_low ref_low routp_low routn_low routp_low routn_low low vdd trim1 trim0 rmon_rlow lane_open

* monitors of the other lanes
crmon_low rmon_low 0 5f
crmon_rhigh rmon_rhigh 0 5f
crmon_rlow rmon_rlow 0 5f

.control
ac dec 40 1e6 60e9
let zt_high = v(outp_high) - v(outn_high)
let zt_low = v(outp_low) - v(outn_low)
let zt_replica_high = v(xrhigh.xcore.fcg_ref)
let zt_replica_low = v(xrlow.xcore.fcg_ref)
let i_in = (v(xhigh.xpd.node) - v(xhigh.in)) / 50
let fcg_high = v(xhigh.xdut.xcore.fcg_out)
let fcg_diff = v(xhigh.xdut.xcore.fcg_out) - v(xhigh.xdut.xcore.fcg_ref)
let pa_diff = v(xhigh.xdut.pa_p) - v(xhigh.xdut.pa_n)
set wr_singlescale
set wr_vecnames
wrdata ac.dat zt_high zt_low zt_replica_high zt_replica_low i_in fcg_high fcg_diff pa_diff
.endc
.end
