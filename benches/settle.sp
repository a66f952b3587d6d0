rajah settle bench: full-scale swing from the settled state
.include $ROOT/spice/rajah.sp
.param code=32 clk_start=0.5u reset_cycles=-2 out1_start=0 out3_start=-0.5
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/state.sp

Vdd vdd 0 {vdd}

* Start settled at -0.5 V, step the input to -0.25 V at t = 0 and to +0.25 V in cycle 5, so that out3 stays
* beyond 0.4 V in cycles 3 to 11 and out1 and out2 pass 0.4 V and 0.2 V from cycle 13 on (ideal filter).
Vcm cm 0 0.2
Vstepp sp cm pwl(0 -0.125 5.7u -0.125 5.702u 0.125)
Vstepn sn cm pwl(0 0.125 5.7u 0.125 5.702u -0.125)

.save v(xdut.ph1) v(xdut.ph2) v(xdut.out1p) v(xdut.out1n) v(xdut.out2p) v(xdut.out2n) v(outp) v(outn)
.tran 2n 26.1u 0 5n

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
wrdata settle.txt v(xdut.ph1) v(xdut.ph2) v(xdut.out1p) v(xdut.out1n) v(xdut.out2p) v(xdut.out2n) v(outp) v(outn)
.endc
.end
