rajah supply bench: average current
.include $ROOT/spice/rajah.sp
.param code=32 clk_start=1u
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/start.sp

Vdd vdd 0 {vdd}

* 5 kHz tone at half scale, so the op-amps slew as in use
Vcm cm 0 0.2
Vtonep sp cm sin(0 0.125 5k 1.2u)
Vtonen sn cm sin(0 -0.125 5k 1.2u)

.save i(vidd)
.tran 10n 51u

.control
run
meas tran iavg avg i(vidd) from=21u to=51u
let idd = iavg*1e6
echo "idd_ua = $&idd"
.endc
.end
