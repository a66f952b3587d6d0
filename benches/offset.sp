rajah offset bench: inputs at the common mode
.include $ROOT/spice/rajah.sp
.param code=32 clk_start=1u reset_cycles=2.7
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/start.sp

Vdd vdd 0 {vdd}

* both inputs at 0.2 V through the fixture's 10 kOhm
Vcm sp 0 0.2
Vcmn sn 0 0.2

.save v(outp) v(outn) v(xdut.ph2)
.tran 10n 52u 0 20n

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
wrdata offset.txt v(outp) v(outn) v(xdut.ph2)
.endc
.end
