arcrx prbs: 10 Gb/s PRBS7, 50 uA pp in the high range and 1 mA pp in the low range

.include channel.inc
.include prbs7.inc
.include host.inc

vhigh vdd_high 0 {vdd}
vlowrange vdd_low 0 {vdd}
vload vload 0 {vdd}
vsub sub! 0 0
xpattern pattern prbs7

xhigh pattern outp_high outn_high 0 vdd_high vload trim1 trim0 rmon lane average=25u gain=50u
xlow pattern outp_low outn_low vdd_low vdd_low vload trim1 trim0 rmon_low lane average=500u gain=1m
crmon_low rmon_low 0 5f

.control
tran 1p 25.8n 0 2p
let differential_high = v(outp_high) - v(outn_high)
let differential_low = v(outp_low) - v(outn_low)
set wr_singlescale
set wr_vecnames
wrdata prbs.dat differential_high differential_low
meas tran supply_high avg i(vhigh) from=0.2n to=25.8n
meas tran supply_low avg i(vlowrange) from=0.2n to=25.8n
let power_mw = -1000 * v(vdd_high)[0] * supply_high
print power_mw
let power_mw = -1000 * v(vdd_low)[0] * supply_low
print power_mw
let trim_code_tran = 3 * (v(trim1)[0] gt 0.5) + (v(trim0)[0] gt 0.5) * (1 - 2 * (v(trim1)[0] gt 0.5))
print trim_code_tran
.endc
.end
