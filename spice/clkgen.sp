* clkgen two-phase clock generator

.subckt clkgen clk ph1 ph1b ph1e ph2 ph2b ph2e ph2d vdd vss

* square up the input clock
XMPin0 clkb_i clk vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMNin0 clkb_i clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPin1 clk_i clkb_i vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMNin1 clk_i clkb_i vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Each NOR waits for the other phase's driven line, delayed, so the dead time
* includes the drivers' own edges on the 0.35 pF and 0.6 pF loads. With four 0.3u/2u
* inverters in each return path the dead time is 5.1 ns at ff, 1.3 V, 0 C and each phase
* lasts 488 ns at ss, 0.95 V, 0 C in the clkgen testbench (schematic).
* request ph1 while clk is high
XMPreq1a req1_m clkb_i vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMPreq1b req1 fb2 req1_m vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMNreq1a req1 clkb_i vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNreq1b req1 fb2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* request ph2 while clk is low
XMPreq2a req2_m clk_i vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMPreq2b req2 fb1 req2_m vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMNreq2a req2 clk_i vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNreq2b req2 fb1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ph1 is req1 OR req1_late, so it rises with the request and falls
* one delay line after ph1e. Four 0.3u/2u inverters give 4.9 ns at ff, 1.3 V, 0 C
* in the clkgen testbench (schematic).
* delay req1 for the late fall
XMPe1d0 req1_d1 req1 vdd vdd sg13_lv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNe1d0 req1_d1 req1 vss vss sg13_lv_nmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPe1d1 req1_d2 req1_d1 vdd vdd sg13_lv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNe1d1 req1_d2 req1_d1 vss vss sg13_lv_nmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPe1d2 req1_d3 req1_d2 vdd vdd sg13_lv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNe1d2 req1_d3 req1_d2 vss vss sg13_lv_nmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPe1d3 req1_late req1_d3 vdd vdd sg13_lv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNe1d3 req1_late req1_d3 vss vss sg13_lv_nmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* drive ph1, final stage sized for 0.35 pF
XMPor1a or1_m req1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMPor1b ph1_x req1_late or1_m vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMNor1a ph1_x req1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNor1b ph1_x req1_late vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPdp1a ph1_y ph1_x vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMNdp1a ph1_y ph1_x vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPdp1b ph1_z ph1_y vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XMNdp1b ph1_z ph1_y vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPdp1c ph1 ph1_z vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u
XMNdp1c ph1 ph1_z vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Four stages match the ph1 path, so ph1e rises within 0.6 ns of ph1 at the six
* PVT points run in the clkgen testbench (schematic).
* drive ph1e from the request
XMPde1a ph1e_a req1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMNde1a ph1e_a req1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPde1b ph1e_b ph1e_a vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMNde1b ph1e_b ph1e_a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPde1c ph1e_c ph1e_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMNde1c ph1e_c ph1e_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPde1d ph1e ph1e_c vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XMNde1d ph1e ph1e_c vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* invert ph1 for the tail switches
XMPdb1 ph1b ph1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMNdb1 ph1b ph1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* delay ph1 back to req2
XMPf1d0 ph1_d1 ph1 vdd vdd sg13_lv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNf1d0 ph1_d1 ph1 vss vss sg13_lv_nmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPf1d1 ph1_d2 ph1_d1 vdd vdd sg13_lv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNf1d1 ph1_d2 ph1_d1 vss vss sg13_lv_nmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPf1d2 ph1_d3 ph1_d2 vdd vdd sg13_lv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNf1d2 ph1_d3 ph1_d2 vss vss sg13_lv_nmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPf1d3 fb1 ph1_d3 vdd vdd sg13_lv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNf1d3 fb1 ph1_d3 vss vss sg13_lv_nmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ph2 is req2 OR req2_late, so it rises with the request and falls
* one delay line after ph2e. Four 0.3u/2u inverters give 4.9 ns at ff, 1.3 V, 0 C
* in the clkgen testbench (schematic).
* delay req2 for the late fall
XMPe2d0 req2_d1 req2 vdd vdd sg13_lv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNe2d0 req2_d1 req2 vss vss sg13_lv_nmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPe2d1 req2_d2 req2_d1 vdd vdd sg13_lv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNe2d1 req2_d2 req2_d1 vss vss sg13_lv_nmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPe2d2 req2_d3 req2_d2 vdd vdd sg13_lv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNe2d2 req2_d3 req2_d2 vss vss sg13_lv_nmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPe2d3 req2_late req2_d3 vdd vdd sg13_lv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNe2d3 req2_late req2_d3 vss vss sg13_lv_nmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* drive ph2, final stage sized for 0.6 pF
XMPor2a or2_m req2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMPor2b ph2_x req2_late or2_m vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMNor2a ph2_x req2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNor2b ph2_x req2_late vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPdp2a ph2_y ph2_x vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMNdp2a ph2_y ph2_x vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPdp2b ph2_z ph2_y vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XMNdp2b ph2_z ph2_y vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPdp2c ph2 ph2_z vdd vdd sg13_lv_pmos w=8.5u l=0.13u ng=1 as=2.89p ad=2.89p ps=17.7u pd=17.7u
XMNdp2c ph2 ph2_z vss vss sg13_lv_nmos w=3.5u l=0.13u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u

* Four stages match the ph2 path, so ph2e rises within 0.6 ns of ph2 at the six
* PVT points run in the clkgen testbench (schematic).
* drive ph2e from the request
XMPde2a ph2e_a req2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMNde2a ph2e_a req2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPde2b ph2e_b ph2e_a vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMNde2b ph2e_b ph2e_a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPde2c ph2e_c ph2e_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMNde2c ph2e_c ph2e_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPde2d ph2e ph2e_c vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XMNde2d ph2e ph2e_c vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* invert ph2 for the tail switches
XMPdb2 ph2b ph2 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XMNdb2 ph2b ph2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* delay ph2 back to req1
XMPf2d0 ph2_d1 ph2 vdd vdd sg13_lv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNf2d0 ph2_d1 ph2 vss vss sg13_lv_nmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPf2d1 ph2_d2 ph2_d1 vdd vdd sg13_lv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNf2d1 ph2_d2 ph2_d1 vss vss sg13_lv_nmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPf2d2 ph2_d3 ph2_d2 vdd vdd sg13_lv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNf2d2 ph2_d3 ph2_d2 vss vss sg13_lv_nmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPf2d3 fb2 ph2_d3 vdd vdd sg13_lv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNf2d3 fb2 ph2_d3 vss vss sg13_lv_nmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ph2d is fb1 inverted: it falls one delay line after ph1 rises and rises as fb1 falls, which is
* what lets req2 rise, so the Cc3 and Cc6 plates fall only once ph1 is established and rise with the
* request for ph2, never early. No latch is needed, since fb1 is low exactly from the end of the
* dead time after ph1 to one delay line after the next ph1 rise.

* drive ph2d rail to rail for 1.1 pF (Cc3 and Cc6)
XMPdda ph2d_a fb1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMNdda ph2d_a fb1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPddb ph2d_b ph2d_a vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=2 as=1.632p ad=1.632p ps=10.96u pd=10.96u
XMNddb ph2d_b ph2d_a vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPddc ph2d ph2d_b vdd vdd sg13_lv_pmos w=18u l=0.13u ng=4 as=6.12p ad=6.12p ps=38.72u pd=38.72u
XMNddc ph2d ph2d_b vss vss sg13_lv_nmos w=7.2u l=0.13u ng=2 as=2.45p ad=2.45p ps=15.88u pd=15.88u

.ends clkgen
