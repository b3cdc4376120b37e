arcrx model blocks: noise at each stage's output, zero photocurrent, both ranges

.include model.inc

vdd vdd 0 {vdd}
vload vload 0 {vdd}
vsub sub! 0 0
vlow low 0 {vdd}

* photodiodes at top level, so that .noise can refer to their sources
iph_high 0 node_high dc 0 ac 1
cpd_high node_high 0 150f
rs_high node_high in_high 50
cbump_high in_high 0 20f
xhigh in_high outp_high outn_high 0 trim1 trim0 iref_high rmon vdd 0 arcrx
iref_high vdd iref_high 50u
xload_high outp_high outn_high vload cml_load

iph_low 0 node_low dc 0 ac 1
cpd_low node_low 0 150f
rs_low node_low in_low 50
cbump_low in_low 0 20f
xlow in_low outp_low outn_low low trim1 trim0 iref_low rmon_low vdd 0 arcrx
crmon_low rmon_low 0 5f
iref_low vdd iref_low 50u
xload_low outp_low outn_low vload cml_load

.control
set wr_singlescale
set wr_vecnames

noise v(xhigh.xcore.fcg_out, xhigh.xcore.fcg_ref) iph_high dec 20 10e6 20e9
setplot previous
let fcg_in = inoise_spectrum
let fcg_out = onoise_spectrum
wrdata noise_fcg_high.dat fcg_in fcg_out

noise v(xhigh.pa_p, xhigh.pa_n) iph_high dec 20 10e6 20e9
setplot previous
let pa_out = onoise_spectrum
wrdata noise_pa_high.dat pa_out

noise v(outp_high, outn_high) iph_high dec 20 10e6 20e9
setplot previous
let out = onoise_spectrum
wrdata noise_out_high.dat out

noise v(xlow.xcore.fcg_out, xlow.xcore.fcg_ref) iph_low dec 20 10e6 20e9
setplot previous
let fcg_in = inoise_spectrum
let fcg_out = onoise_spectrum
wrdata noise_fcg_low.dat fcg_in fcg_out

noise v(xlow.pa_p, xlow.pa_n) iph_low dec 20 10e6 20e9
setplot previous
let pa_out = onoise_spectrum
wrdata noise_pa_low.dat pa_out

noise v(outp_low, outn_low) iph_low dec 20 10e6 20e9
setplot previous
let out = onoise_spectrum
wrdata noise_out_low.dat out
.endc
.end
