arcrx model blocks: static transfer of the stages, with the loop's control held at its operating point

.include model.inc

vdd vdd 0 {vdd}
vload vload 0 {vdd}
vsub sub! 0 0
vlow low 0 {vdd}
vpattern pattern 0 0

* the closed channel at each range's average photocurrent sets the held control voltage
xclosed_high pattern outp_ch outn_ch 0 vdd vload trim1 trim0 rmon lane average={average_high}
xclosed_low pattern outp_cl outn_cl low vdd vload trim1 trim0 rmon_cl lane average={average_low}
crmon_cl rmon_cl 0 5f

* the loop would follow any dc sweep, so ctrl is held by a source for the sweep only
.subckt held in outp outn ctrl low_range vdd trim1 trim0 rmon
xcore in ref pa_p pa_n ctrl sink_ref vb nb_pa low_range trim1 trim0 rmon vdd 0 core
xdummy ref dummy_photodiode
xbuf pa_p pa_n outp outn nb_buf vdd 0 buffer
xbias iref vb sink_ref nb_ota nb_pa nb_buf rmon vdd 0 bias
iref vdd iref 50u
xload outp outn vdd cml_load
.ends

isweep_high 0 node_high dc {average_high}
cpd_high node_high 0 150f
rs_high node_high in_high 50
xheld_high in_high outp_hh outn_hh ctrl_high 0 vdd trim1 trim0 rmon_hh held
crmon_hh rmon_hh 0 5f
vhold_high ctrl_high 0 0.5

isweep_low 0 node_low dc {average_low}
cpd_low node_low 0 150f
rs_low node_low in_low 50
xheld_low in_low outp_hl outn_hl ctrl_low low vdd trim1 trim0 rmon_hl held
crmon_hl rmon_hl 0 5f
vhold_low ctrl_low 0 0.5

.control
op
let held_high = v(xclosed_high.xdut.ctrl)
let held_low = v(xclosed_low.xdut.ctrl)
alter vhold_high = $&held_high
alter vhold_low = $&held_low
set wr_singlescale
set wr_vecnames
dc isweep_high 0 1.5m 5u
let v_fcg = v(xheld_high.xcore.fcg_out) - v(xheld_high.xcore.fcg_ref)
let v_pa = v(xheld_high.pa_p) - v(xheld_high.pa_n)
let v_out = v(outp_hh) - v(outn_hh)
wrdata static_high.dat v_fcg v_pa v_out
dc isweep_low 0 2m 10u
let v_fcg = v(xheld_low.xcore.fcg_out) - v(xheld_low.xcore.fcg_ref)
let v_pa = v(xheld_low.pa_p) - v(xheld_low.pa_n)
let v_out = v(outp_hl) - v(outn_hl)
wrdata static_low.dat v_fcg v_pa v_out
.endc
.end
