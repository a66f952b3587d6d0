* rajah bench fixture

* reference current from a source of finite output resistance
Vref vref 0 {vdd}
Iref vref iref 1u
Rref vref iref 50meg

* 1 MHz clock through its driver's output resistance, first rising edge at clk_start
Vclk clksrc 0 pulse(0 {vdd} {clk_start} 2n 2n 498n 1u)
Rclk clksrc clk 1k

* trim pins from static drivers, offset binary code
Vt0 t0s 0 {vdd*(floor(code/1)-2*floor(code/2))}
Vt1 t1s 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vt2 t2s 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vt3 t3s 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vt4 t4s 0 {vdd*(floor(code/16)-2*floor(code/32))}
Vt5 t5s 0 {vdd*(floor(code/32)-2*floor(code/64))}
Rt0 t0s t0 10k
Rt1 t1s t1 10k
Rt2 t2s t2 10k
Rt3 t3s t3 10k
Rt4 t4s t4 10k
Rt5 t5s t5 10k

* reset from a driver on the filter's own supply, released reset_cycles after the clock starts
.param rst_end={clk_start+reset_cycles*1u}
Brst rsts 0 v=v(vddpin)*(1-min(1,max(0,(time-rst_end)/2n)))
Rrst rsts rst 10k

* filter inputs through 10 kOhm per side from sp and sn
Rinp sp inp 10k
Rinn sn inn 10k

Xdut inp inn outp outn clk iref rst t0 t1 t2 t3 t4 t5 vddpin 0 rajah

* supply pin ammeter
Vidd vdd vddpin 0

* next stage's own 0.2 V reference, decoupled like vcmi
Vnextref nextrefs 0 0.2
Rnextref nextrefs nextref 10k
XCnextref nextref 0 cap_cmim w=28u l=28u

* next stage: 0.5 pF per side sampled on ph2e and shorted on ph1
* The plates open on ph2e, before SO3 turns off at the fall of ph2, as the filter's own Cf does.
Xlp outp lp cap_cmim w=18u l=18u
Xln outn ln cap_cmim w=18u l=18u
XSlp lp xdut.ph2e nextref 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSln ln xdut.ph2e nextref 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSlsh lp xdut.ph1 ln 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
