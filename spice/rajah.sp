* rajah filter top

.subckt rajah inp inn outp outn clk iref rst t0 t1 t2 t3 t4 t5 vdd vss

* clocks and bias
Xclk clk ph1 ph1b ph1e ph2 ph2b ph2e ph2d vdd vss clkgen
Xbias iref vbt vbt1 vbp vbn vcmi itrim vdd vss bias
Xtrim t0 t1 t2 t3 t4 t5 trp trn itrim vdd vss trim_dac

* switched op-amps
* SO1 runs its tail on vbt1 because the trim DAC adds the rest of its current.
Xso1 vg1p vg1n out1p out1n ph1 ph1b ph2e trp trn vbt1 vbp vbn vdd vss so_opamp
Xso2 vg2p vg2n out2p out2n ph2 ph2b ph1e trp2 trn2 vbt vbp vbn vdd vss so_opamp
Xso3 vg3p vg3n outp outn ph2 ph2b ph1e trp3 trn3 vbt vbp vbn vdd vss so_opamp

* idle trim inputs of SO2 and SO3
* Each takes the drains of six off pMOS, the load that the DAC's steering devices put on SO1's inputs, so
* that the node keeps a DC path between phases and its switches move the same charge as SO1's.
XDtrp2 trp2 vdd vdd vdd sg13_lv_pmos w=6u l=1u ng=6 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XDtrn2 trn2 vdd vdd vdd sg13_lv_pmos w=6u l=1u ng=6 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XDtrp3 trp3 vdd vdd vdd sg13_lv_pmos w=6u l=1u ng=6 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XDtrn3 trn3 vdd vdd vdd sg13_lv_pmos w=6u l=1u ng=6 as=2.04p ad=2.04p ps=12.68u pd=12.68u

* capacitor arrays
Xcaps1 out1p out1n outp outn vg1p vg1n cin_inp cin_inn cin_p cin_n cf_p cf_n cq_p cq_n caps_so1
Xcaps2 out1p out1n out2p out2n ph2d c3_p c3_n c4_p c4_n caps_so2
Xcaps3 out2p out2n outp outn ph2d c6_p c6_n vg3p vg3n caps_so3

* Every switch is an nMOS whose gate is a phase line and whose lower terminal sits near vcmi,
* so it conducts at 0.95 V. 1u/0.13u gives about 2 kOhm, under 1 ns on 0.3 pF.

* input sampling on ph2, input plates shorted on ph1
XSinp cin_inp ph2 inp vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSinn cin_inn ph2 inn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSinsh cin_inp ph1 cin_inn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Cin plates: vcmi on ph2e (bottom-plate sampling), SO1 virtual ground on ph1
XScinpr cin_p ph2e vcmi vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XScinnr cin_n ph2e vcmi vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XScinpt cin_p ph1 vg1n vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XScinnt cin_n ph1 vg1p vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Cf samples out3 on ph2e, feeds back on ph1
XScfpr cf_p ph2e vcmi vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XScfnr cf_n ph2e vcmi vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XScfpt cf_p ph1 vg1p vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XScfnt cf_n ph1 vg1n vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Cq resets on ph2 while out1 sits at VDD, damps on ph1
XScqpr cq_p ph2 vcmi vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XScqnr cq_n ph2 vcmi vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XScqpt cq_p ph1 vg1n vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XScqnt cq_n ph1 vg1p vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* C3 samples out1 on ph1e, transfers into SO2 on ph2
XSc3pr c3_p ph1e vcmi vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSc3nr c3_n ph1e vcmi vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSc3pt c3_p ph2 vg2n vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSc3nt c3_n ph2 vg2p vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* C4 resets on ph1, closes SO2's feedback on ph2
XSc4pr c4_p ph1 vcmi vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSc4nr c4_n ph1 vcmi vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSc4pt c4_p ph2 vg2n vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSc4nt c4_n ph2 vg2p vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* C6 and Cc6 share their switched plate: vcmi on ph1, SO3 on ph2
XSc6pr c6_p ph1 vcmi vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSc6nr c6_n ph1 vcmi vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSc6pt c6_p ph2 vg3p vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSc6nt c6_n ph2 vg3n vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Reset holds each virtual ground at vcmi, but only in its own op-amp's on phase: there the outputs sit
* at VDD/2 and Cint takes the charge it carries in use, where an off-phase reset would leave it VDD/2 short.
* The rst switch comes first, so that with rst low no phase switch joins the two virtual grounds.
XSr1p vg1p rst rs1 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSr1n vg1n rst rs1 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSr1 rs1 ph1 vcmi vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSr2p vg2p rst rs2 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSr2n vg2n rst rs2 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSr2 rs2 ph2 vcmi vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSr3p vg3p rst rs3 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSr3n vg3n rst rs3 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSr3 rs3 ph2 vcmi vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire loads
XWout1p out1p vss cparasitic c=30f
XWout1n out1n vss cparasitic c=30f
XWout2p out2p vss cparasitic c=30f
XWout2n out2n vss cparasitic c=30f
XWout3p outp vss cparasitic c=30f
XWout3n outn vss cparasitic c=30f
XWvg1p vg1p vss cparasitic c=15f
XWvg1n vg1n vss cparasitic c=15f
XWvg2p vg2p vss cparasitic c=15f
XWvg2n vg2n vss cparasitic c=15f
XWvg3p vg3p vss cparasitic c=15f
XWvg3n vg3n vss cparasitic c=15f
XWvcmi vcmi vss cparasitic c=60f
XWph1 ph1 vss cparasitic c=80f
XWph2 ph2 vss cparasitic c=80f
XWph1e ph1e vss cparasitic c=50f
XWph2e ph2e vss cparasitic c=50f
XWph2d ph2d vss cparasitic c=30f
XWclk clk vss cparasitic c=20f

.ends rajah
