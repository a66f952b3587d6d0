rajah settle bench: full-scale reversal
.include $ROOT/spice/rajah.sp
.param code=32 clk_start=1u
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/start.sp

Vdd vdd 0 {vdd}

* Step to +0.5 V at 0.2 us and reverse to -0.5 V at 21.2 us, so that out1 and out2 pass 0.4 V
* near cycles 35 to 50 and out3 after cycle 55, with the op-amps' finite gain.
Vcm cm 0 0.2
Vstepp sp cm pwl(0 0 0.2u 0 0.202u 0.25 21.2u 0.25 21.202u -0.25)
Vstepn sn cm pwl(0 0 0.2u 0 0.202u -0.25 21.2u -0.25 21.202u 0.25)

.save v(xdut.ph1) v(xdut.ph2) v(xdut.out1p) v(xdut.out1n) v(xdut.out2p) v(xdut.out2n) v(outp) v(outn)
.tran 2n 77u 0 5n

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
wrdata settle.txt v(xdut.ph1) v(xdut.ph2) v(xdut.out1p) v(xdut.out1n) v(xdut.out2p) v(xdut.out2n) v(outp) v(outn)
.endc
.end
