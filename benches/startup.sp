arcrx startup: supply ramp from zero in 1 us at 250 uA, high range

.include channel.inc
.include host.inc

vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
vload vload 0 {vdd}
vsub sub! 0 0
vpattern pattern 0 0

xlane pattern outp outn 0 vdd vload trim1 trim0 rmon lane average=250u

.control
op
let operating_ma = -1000 * i(vdd)
print operating_ma
* a 5 ns step ceiling carries the ss_cold run through the end of the ramp
tran 5n 100u 0 5n
let differential = v(outp) - v(outn)
let control = v(xlane.xdut.ctrl)
let supply_ma = -1000 * i(vdd)
set wr_singlescale
set wr_vecnames
wrdata startup.dat differential control supply_ma
let trim_code_tran = 3 * (v(trim1)[0] gt 0.5) + (v(trim0)[0] gt 0.5) * (1 - 2 * (v(trim1)[0] gt 0.5))
print trim_code_tran
.endc
.end
