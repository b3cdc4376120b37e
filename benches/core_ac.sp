arcrx core_ac: the core alone from photocurrent to the post-amplifier outputs, high range

.include channel.inc
.include host.inc

vdd vdd 0 {vdd}
vload vload 0 {vdd}
vsub sub! 0 0

* both dc sinks take the replica's standing current, as the loop sets them at zero photocurrent
xpd in 0 photodiode acmag=1
xdummy ref_in dummy_photodiode
xcore in ref_in pa_p pa_n sink_ref sink_ref vb nb_pa 0 trim1 trim0 rmon vdd 0 core
cwirein in 0 5f
cwirep pa_p 0 5f
cwiren pa_n 0 5f
xbias iref vb sink_ref nb_ota nb_pa nb_buf rmon vdd 0 bias
iref vdd iref 50u
xbuf pa_p pa_n outp outn nb_buf vdd 0 buffer
xload outp outn vload cml_load

.control
ac dec 40 1e6 60e9
let zt_core = v(pa_p) - v(pa_n)
set wr_singlescale
set wr_vecnames
wrdata core_ac.dat zt_core
.endc
.end
