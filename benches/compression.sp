arcrx compression: low range, 1 GHz sine at eight amplitudes, each from its own operating point

.include channel.inc
.include host.inc

.param amplitude=0.1m
vdd vdd 0 {vdd}
vload vload 0 {vdd}
vsub sub! 0 0
vlow low 0 {vdd}
vsine pattern 0 dc 0 sin(0 0.5 1g)

* the average photocurrent is half the peak-to-peak amplitude, so the sine never goes negative
xlow pattern outp outn low vdd vload trim1 trim0 rmon lane average={amplitude / 2} gain={amplitude}

.control
set wr_singlescale
set wr_vecnames
foreach amplitude 0.1m 0.2m 0.4m 0.8m 1.3m 2m 3m 4.5m
  alterparam amplitude = $amplitude
  reset
  tran 1p 6n 0 2p
  let differential = v(outp) - v(outn)
  let control = v(xlow.xdut.ctrl)
  let trim1_v = v(trim1)
  let trim0_v = v(trim0)
  wrdata compression_$amplitude differential control trim1_v trim0_v
  destroy
end
.endc
.end
