rajah startup bench: supply ramp
.include $ROOT/spice/rajah.sp
.param code=32 clk_start=3u reset_cycles=2.7
.include $ROOT/benches/fixture.sp

* Ramp the supply in 2 us from zero and start the clock after it.
Vdd vdd 0 pwl(0 0 2u {vdd})

Vcm sp 0 0.2
Vcmn sn 0 0.2

.save v(vdd) v(xdut.ph1) v(xdut.ph2) v(xdut.out1p) v(xdut.out1n) v(xdut.out2p) v(xdut.out2n) v(outp) v(outn)
+ v(xdut.vg1p) v(xdut.vg1n) v(xdut.vg2p) v(xdut.vg2n) v(xdut.vg3p) v(xdut.vg3n)
.tran 10n 24.2u 0 20n

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
wrdata startup.txt v(vdd) v(xdut.ph1) v(xdut.ph2) v(xdut.out1p) v(xdut.out1n) v(xdut.out2p) v(xdut.out2n) v(outp) v(outn) v(xdut.vg1p) v(xdut.vg1n) v(xdut.vg2p) v(xdut.vg2n) v(xdut.vg3p) v(xdut.vg3n)
.endc
.end
