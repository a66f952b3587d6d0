rajah common mode at the phase ends: small tone
.include $ROOT/spice/rajah.sp
.param code=32 clk_start=1u
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/start.sp

Vdd vdd 0 {vdd}

* 50 mV differential, 5 kHz tone on the 0.2 V input common mode
Vcm cm 0 0.2
Vtonep sp cm sin(0 25m 5k)
Vtonen sn cm sin(0 -25m 5k)

.save v(xdut.ph1) v(xdut.ph2) v(xdut.out1p) v(xdut.out1n) v(xdut.out2p) v(xdut.out2n) v(outp) v(outn)
.tran 2n 21.6u 0 10n

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
wrdata cm_end.txt v(xdut.ph1) v(xdut.ph2) v(xdut.out1p) v(xdut.out1n) v(xdut.out2p) v(xdut.out2n) v(outp) v(outn)
.endc
.end
