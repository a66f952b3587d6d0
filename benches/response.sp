rajah response bench: step and 5 kHz tone
.include $ROOT/spice/rajah.sp
.param code=32 clk_start=1u
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/start.sp

Vdd vdd 0 {vdd}

* Start the tone at 10.2 us and the step at 30.2 us, both in phase 1, when the input is not sampled.
Vcm cm 0 0.2
Vtonep tp cm sin(0 0.1 5k 10.2u)
Vtonen tn cm sin(0 -0.1 5k 10.2u)
Vstepp sp tp pwl(0 0 30.2u 0 30.202u 0.1)
Vstepn sn tn pwl(0 0 30.2u 0 30.202u -0.1)

.save v(sp) v(sn) v(outp) v(outn) v(xdut.ph1) v(xdut.ph2) v(xdut.ph2e) v(xdut.out1p) v(xdut.out1n)
.tran 10n 133u

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
wrdata response.txt v(sp) v(sn) v(outp) v(outn) v(xdut.ph1) v(xdut.ph2) v(xdut.ph2e) v(xdut.out1p) v(xdut.out1n)
.endc
.end
