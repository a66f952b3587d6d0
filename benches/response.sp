rajah response bench: step and 5 kHz tone
.include $ROOT/spice/rajah.sp
.param code=32 clk_start=0.5u reset_cycles=-2 out1_start=0 out3_start=0
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/state.sp

Vdd vdd 0 {vdd}

* Start the tone at 0.7 us and the step at 18.7 us, both in phase 1, when the input is not sampled.
Vcm cm 0 0.2
Vtonep tp cm sin(0 0.1 5k 0.7u)
Vtonen tn cm sin(0 -0.1 5k 0.7u)
Vstepp sp tp pwl(0 0 18.7u 0 18.702u 0.1)
Vstepn sn tn pwl(0 0 18.7u 0 18.702u -0.1)

.save v(sp) v(sn) v(outp) v(outn) v(xdut.ph1) v(xdut.ph2) v(xdut.ph2e) v(xdut.out1p) v(xdut.out1n)
.tran 10n 68.1u

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
wrdata response.txt v(sp) v(sn) v(outp) v(outn) v(xdut.ph1) v(xdut.ph2) v(xdut.ph2e) v(xdut.out1p) v(xdut.out1n)
.endc
.end
