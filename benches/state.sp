* rajah design-value start

* The decks that include this file start from the filter's state in use, so no cycle is spent on reset or
* power-up. The clock is low and rst is low from t = 0: ph2 is high, SO2 and SO3 are on and hold the state
* in their outputs, and SO1 is off and holds out1 of the last ph1 on its floating virtual grounds. The deck
* sets out1_start and out3_start (differential, V) and reset_cycles=-2.
* Each virtual ground sits near vcmi in its on phase (0.21 to 0.24 V). Off, it rides up with its output by
* 0.96 of the step, the share of Cint1 against the pair's gates and the wiring (ss, 0.95 V, 0 C).
.param vg_start=0.22 vg_follow=0.96

* clock lines, clk low
.nodeset v(xdut.ph1)=0 v(xdut.ph1b)={vdd} v(xdut.ph1e)=0
.nodeset v(xdut.ph2)={vdd} v(xdut.ph2b)=0 v(xdut.ph2e)={vdd} v(xdut.ph2d)={vdd}

* clock generator requests and delayed returns
.nodeset v(xdut.xclk.clk_i)=0 v(xdut.xclk.clkb_i)={vdd}
.nodeset v(xdut.xclk.req1)=0 v(xdut.xclk.req1_late)=0 v(xdut.xclk.fb1)=0
.nodeset v(xdut.xclk.req2)={vdd} v(xdut.xclk.req2_late)={vdd} v(xdut.xclk.fb2)={vdd}

* SO1 off, out1 of the last ph1 held on Cint1
.nodeset v(xdut.out1p)={vdd} v(xdut.out1n)={vdd}
.ic v(xdut.xso1.o1p)={0.32+vdd/2} v(xdut.xso1.o1n)={0.32+vdd/2}
.ic v(xdut.vg1n)={vg_start+vg_follow*(vdd/2-out1_start/2)} v(xdut.vg1p)={vg_start+vg_follow*(vdd/2+out1_start/2)}

* SO2 on, half of that out1
.ic v(xdut.out2p)={vdd/2+out1_start/4} v(xdut.out2n)={vdd/2-out1_start/4}
.ic v(xdut.vg2p)={vg_start} v(xdut.vg2n)={vg_start}

* SO3 on, its integrator's state
.ic v(outp)={vdd/2+out3_start/2} v(outn)={vdd/2-out3_start/2}
.ic v(xdut.vg3p)={vg_start} v(xdut.vg3n)={vg_start}

* cmfb of SO2 and SO3 near vbn, its level in use
* Left to the operating point, these nodes sit near 0 V with nothing to hold them, the outputs rise to VDD in
* the first ph2 and the Miller charge that this leaves takes four cycles to clear.
.ic v(xdut.xso2.cmfb)=0.28 v(xdut.xso3.cmfb)=0.28

* switched plates: sampling at vcmi, or on a virtual ground
.nodeset v(xdut.cin_p)=0.2 v(xdut.cin_n)=0.2 v(xdut.cf_p)=0.2 v(xdut.cf_n)=0.2
.nodeset v(xdut.cq_p)=0.2 v(xdut.cq_n)=0.2
.nodeset v(xdut.c3_p)={vg_start} v(xdut.c3_n)={vg_start} v(xdut.c4_p)={vg_start} v(xdut.c4_n)={vg_start}
.nodeset v(xdut.c6_p)={vg_start} v(xdut.c6_n)={vg_start}

* next stage, sampling
.nodeset v(nextref)=0.2 v(lp)=0.2 v(ln)=0.2
