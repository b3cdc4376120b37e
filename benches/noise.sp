arcrx noise: input-referred current noise, high range, zero photocurrent

.include channel.inc
.include host.inc

vdd vdd 0 {vdd}
vload vload 0 {vdd}
vsub sub! 0 0

* photodiode at top level, so that .noise can refer to its source
iph 0 node dc 0 ac 1
cpd node 0 150f
rs node in 50
cbump in 0 20f
xdut in outp outn 0 trim1 trim0 iref rmon vdd 0 arcrx
iref vdd iref 50u
xload outp outn vload cml_load

.control
noise v(outp, outn) iph dec 20 10e6 20e9
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.dat inoise_spectrum
.endc
.end
