arcrx codestep: the trim code stepped to each neighbour in the middle of a 10 Gb/s PRBS7 record, high range

.include channel.inc
.include prbs7.inc

vhigh vdd 0 {vdd}
vload vload 0 {vdd}
vsub sub! 0 0
xpattern pattern prbs7

* three lanes, each stepped up by one code (one pin, Gray order) at 12 ns with 50 ps edges
.param one={vdd}
vb1_0 b1_0 0 0
vb0_1 b0_1 0 {one}
vb1_2 b1_2 0 {one}
vstep01 b0_01 0 pwl(0 0 12n 0 12.05n {one})
vstep12 b1_12 0 pwl(0 0 12n 0 12.05n {one})
vstep23 b0_23 0 pwl(0 {one} 12n {one} 12.05n 0)

xstep01 pattern outp_01 outn_01 0 vdd vload b1_0 b0_01 rmon lane average=25u gain=50u
xstep12 pattern outp_12 outn_12 0 vdd vload b1_12 b0_1 rmon_12 lane average=25u gain=50u
xstep23 pattern outp_23 outn_23 0 vdd vload b1_2 b0_23 rmon_23 lane average=25u gain=50u
crmon rmon 0 5f
crmon_12 rmon_12 0 5f
crmon_23 rmon_23 0 5f

.control
tran 1p 25.8n 0 2p
let step_01 = v(outp_01) - v(outn_01)
let step_12 = v(outp_12) - v(outn_12)
let step_23 = v(outp_23) - v(outn_23)
let front_01 = v(xstep01.xdut.xcore.fcg_out) - v(xstep01.xdut.xcore.fcg_ref)
let front_12 = v(xstep12.xdut.xcore.fcg_out) - v(xstep12.xdut.xcore.fcg_ref)
let front_23 = v(xstep23.xdut.xcore.fcg_out) - v(xstep23.xdut.xcore.fcg_ref)
set wr_singlescale
set wr_vecnames
wrdata codestep.dat step_01 step_12 step_23 front_01 front_12 front_23
.endc
.end
