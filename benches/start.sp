* rajah start state

* The decks hold clk low and rst high until clk_start. At t = 0 ph2 is then high, SO2 and SO3 are on,
* SO1 is off, and of the switched nodes only SO1's virtual grounds float. They get an .ic at vcmi.
* Driven nodes get a .nodeset only, because an .ic would fight their drivers.
* The cmfb nodes of SO2 and SO3 also float until the first ph1e holds them at vbn. They are left to
* the operating point, which puts them below vbn with the outputs near VDD, like an off op-amp.

* clock lines, clk low
.nodeset v(xdut.ph1)=0 v(xdut.ph1b)={vdd} v(xdut.ph1e)=0
.nodeset v(xdut.ph2)={vdd} v(xdut.ph2b)=0 v(xdut.ph2e)={vdd} v(xdut.ph2d)={vdd}

* clock generator requests and delayed returns
.nodeset v(xdut.xclk.clk_i)=0 v(xdut.xclk.clkb_i)={vdd}
.nodeset v(xdut.xclk.req1)=0 v(xdut.xclk.req1_late)=0 v(xdut.xclk.fb1)=0
.nodeset v(xdut.xclk.req2)={vdd} v(xdut.xclk.req2_late)={vdd} v(xdut.xclk.fb2)={vdd}

* SO1 off, outputs at VDD
.nodeset v(xdut.out1p)={vdd} v(xdut.out1n)={vdd}

* SO1's first-stage outputs float while off, VDD/2 above their on-state level of about 0.32 V
.ic v(xdut.xso1.o1p)={0.32+vdd/2} v(xdut.xso1.o1n)={0.32+vdd/2}

* SO1 virtual grounds, joined by reset
.ic v(xdut.vg1p)=0.2 v(xdut.vg1n)=0.2 v(xdut.rs1)=0.2

* SO2 and SO3 virtual grounds, held by reset
.nodeset v(xdut.vg2p)=0.2 v(xdut.vg2n)=0.2 v(xdut.rs2)=0.2
.nodeset v(xdut.vg3p)=0.2 v(xdut.vg3n)=0.2 v(xdut.rs3)=0.2

* switched plates
.nodeset v(xdut.cin_p)=0.2 v(xdut.cin_n)=0.2 v(xdut.cf_p)=0.2 v(xdut.cf_n)=0.2
.nodeset v(xdut.cq_p)=0.2 v(xdut.cq_n)=0.2 v(xdut.c3_p)=0.2 v(xdut.c3_n)=0.2
.nodeset v(xdut.c4_p)=0.2 v(xdut.c4_n)=0.2 v(xdut.c6_p)=0.2 v(xdut.c6_n)=0.2

* next stage, sampling
.nodeset v(nextref)=0.2 v(lp)=0.2 v(ln)=0.2
