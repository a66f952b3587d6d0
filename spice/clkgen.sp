* clkgen two-phase clock generator

.subckt clkgen clk ph1 ph1b ph1e ph2 ph2b ph2e ph2d vdd vss

* square up the input clock
XMPin0 clkb_i clk vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XMNin0 clkb_i clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPin1 clk_i clkb_i vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMNin1 clk_i clkb_i vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Each delay is an rppd and MIM section read by one small inverter, two devices where a line of long
* inverters took eight. Its node ramps over 13 ns or more, so the inverter is kept small to hold its
* crossover current down.
* delay the clock
XRcd clkb_i clk_rc vss rppd w=0.5u l=140u
XCcd clk_rc vss cap_cmim w=8u l=8u
XMPcd clk_d clk_rc vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNcd clk_d clk_rc vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u

* Each request waits for the other phase's driven line, delayed, so the dead time includes the drivers' own
* edges. It is 5.4 ns or more at ff, 1.3 V, 0 C and each phase lasts 488 ns at ss, 0.95 V, 0 C in the
* clkgen testbench (schematic).
* request ph1
XMPreq1a req1b clk_d vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XMPreq1b req1b fb2b vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XMNreq1a req1b clk_d req1_m vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNreq1b req1_m fb2b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* drive ph1, final stage sized for SO1 and its switches
XMPdp1a req1 req1b vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XMNdp1a req1 req1b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPdp1b ph1_z req1 vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=1 as=1.632p ad=1.632p ps=10.28u pd=10.28u
XMNdp1b ph1_z req1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPdp1c ph1 ph1_z vdd vdd sg13_lv_pmos w=5.2u l=0.13u ng=1 as=1.768p ad=1.768p ps=11.08u pd=11.08u
XMNdp1c ph1 ph1_z vss vss sg13_lv_nmos w=2.1u l=0.13u ng=1 as=0.714p ad=0.714p ps=4.88u pd=4.88u

* drive ph1e, rising with ph1 and falling one clock delay ahead of it
XMPde1a de1_m ph1_z vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMPde1b ph1e clkb_i de1_m vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMNde1a ph1e ph1_z vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNde1b ph1e clkb_i vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* invert ph1 for the tail switches
XMPdb1 ph1b ph1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMNdb1 ph1b ph1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* delay ph1 back to req2
XRfd1 ph1 fb1_rc vss rppd w=0.5u l=160u
XCfd1 fb1_rc vss cap_cmim w=8u l=8u
XMPfd1 fb1b fb1_rc vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMNfd1 fb1b fb1_rc vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPddb fb1 fb1b vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=2.04p ps=13.36u pd=13.36u
XMNddb fb1 fb1b vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u

* ph2d is fb1 inverted. It falls one delay after ph1 rises and rises as fb1 releases req2, a little
* ahead of ph2, so the Cc3 and Cc6 plates fall only once ph1 is established and never rise early.
* drive ph2d for 1.1 pF (Cc3 and Cc6)
XMPddc ph2d fb1 vdd vdd sg13_lv_pmos w=22u l=0.13u ng=4 as=7.48p ad=7.48p ps=46.72u pd=46.72u
XMNddc ph2d fb1 vss vss sg13_lv_nmos w=8.8u l=0.13u ng=2 as=2.992p ad=2.992p ps=18.96u pd=18.96u

* request ph2
XMPreq2a req2_m fb1 vdd vdd sg13_lv_pmos w=3.6u l=0.13u ng=1 as=1.224p ad=1.224p ps=7.88u pd=7.88u
XMPreq2b req2 clk_d req2_m vdd sg13_lv_pmos w=3.6u l=0.13u ng=1 as=1.224p ad=1.224p ps=7.88u pd=7.88u
XMNreq2a req2 fb1 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMNreq2b req2 clk_d vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* drive ph2, final stage sized for SO2, SO3 and their switches
XMPdp2a ph2_z req2 vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=1 as=1.632p ad=1.632p ps=10.28u pd=10.28u
XMNdp2a ph2_z req2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPdp2b ph2 ph2_z vdd vdd sg13_lv_pmos w=8.7u l=0.13u ng=1 as=2.958p ad=2.958p ps=18.08u pd=18.08u
XMNdp2b ph2 ph2_z vss vss sg13_lv_nmos w=3.6u l=0.13u ng=1 as=1.224p ad=1.224p ps=7.88u pd=7.88u

* drive ph2e, rising with ph2 and falling one clock delay ahead of it
XMPde2a de2_m ph2_z vdd vdd sg13_lv_pmos w=6.4u l=0.13u ng=1 as=2.176p ad=2.176p ps=13.48u pd=13.48u
XMPde2b ph2e clk_i de2_m vdd sg13_lv_pmos w=6.4u l=0.13u ng=1 as=2.176p ad=2.176p ps=13.48u pd=13.48u
XMNde2a ph2e ph2_z vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNde2b ph2e clk_i vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* invert ph2 for the tail switches
XMPdb2 ph2b ph2 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XMNdb2 ph2b ph2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* delay ph2 back to req1
XRfd2 ph2 fb2_rc vss rppd w=0.5u l=160u
XCfd2 fb2_rc vss cap_cmim w=8u l=8u
XMPfd2 fb2b fb2_rc vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNfd2 fb2b fb2_rc vss vss sg13_lv_nmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u

.ends clkgen
