rajah supply bench: average current
.include $ROOT/spice/rajah.sp
.param code=32 clk_start=0.5u reset_cycles=-2 out1_start=0 out3_start=0
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/state.sp

Vdd vdd 0 {vdd}

* 5 kHz tone at half scale, so the op-amps slew as in use
Vcm cm 0 0.2
Vtonep sp cm sin(0 0.125 5k 0.7u)
Vtonen sn cm sin(0 -0.125 5k 0.7u)

.save i(vidd)
.tran 10n 35.5u

.control
run
meas tran iavg avg i(vidd) from=5.5u to=35.5u
let idd = iavg*1e6
echo "idd_ua = $&idd"
.endc
.end
