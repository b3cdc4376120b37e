* the bench parts that every deck shares: photodiode, next-stage load and lanes

.global sub!

* photodiode: the average plus a pattern voltage on ctl times gain, into node, then the series resistance to the pad
.subckt photodiode pad ctl average=0 gain=0 acmag=0
iph 0 node dc {average} ac {acmag}
gph 0 node ctl 0 {gain}
cpd node 0 150f
rs node pad 50
cbump pad 0 20f
.ends

* next-stage cml pair on a mirrored 2 ma tail, with the wire from the buffer
.subckt cml_load inp inn vdd
xm1 drainn inp tail 0 sg13_lv_nmos w=10u l=0.13u ng=4
xm2 drainp inn tail 0 sg13_lv_nmos w=10u l=0.13u ng=4
xtail tail bias 0 0 sg13_lv_nmos w=40u l=0.5u ng=8
xdiode bias bias 0 0 sg13_lv_nmos w=4u l=0.5u ng=1
ibias vdd bias 200u
xr1 vdd drainn sub! rsil w=1e-6 l=27.5e-6 b=0 m=1
xr2 vdd drainp sub! rsil w=1e-6 l=27.5e-6 b=0 m=1
cwirep inp 0 20f
cwiren inn 0 20f
.ends

* the dummy photodiode, as arcrx draws it on the replica input: four copies, as the replica
.subckt dummy_photodiode pad
xrd pad node sub! rsil w=2e-6 l=13.07e-6 m=4 b=0
xcd node 0 cap_cmim w=10e-6 l=10e-6 m=4
.ends

* one channel with its photodiode and load; the load has its own supply so that power is the channel's
.subckt lane pattern outp outn low_range vdd vload trim1 trim0 rmon average=0 gain=0 acmag=0
xpd in pattern photodiode average={average} gain={gain} acmag={acmag}
xdut in outp outn low_range trim1 trim0 iref rmon vdd 0 arcrx
iref vdd iref 50u
xload outp outn vload cml_load
.ends

* arcrx as its cells, with both fcg inputs and the loop's sense inputs brought out
.subckt lane_open sig ref outp outn senp senn low_range vdd trim1 trim0 rmon
xcore sig ref pa_p pa_n ctrl sink_ref vb nb_pa low_range trim1 trim0 rmon vdd 0 core
xbuf pa_p pa_n outp outn nb_buf vdd 0 buffer
xloop senp senn ctrl nb_ota vdd 0 dcloop
xbias iref vb sink_ref nb_ota nb_pa nb_buf rmon vdd 0 bias
iref vdd iref 50u
xload outp outn vdd cml_load
.ends

* the sense inputs are about 10 kohm against the buffer's 120 ohm, so series injection there reads the return ratio
.subckt broken pattern outp outn low_range vdd trim1 trim0 rmon average=0
xpd sig pattern photodiode average={average}
xdummy ref dummy_photodiode
xlane sig ref outp outn senp senn low_range vdd trim1 trim0 rmon lane_open
vinjectp senp outp dc 0 ac 0.5
vinjectn senn outn dc 0 ac 0.5 180
.ends
