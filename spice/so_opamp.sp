* so_opamp switched op-amp

.subckt so_opamp inp inn outp outn on onb hold trp trn vbt vbp vbn vdd vss

* tail, 4 uA in eight fingers of the vbt diode's finger
XMtail tail vbt vdd vdd sg13_lv_pmos w=16u l=2u ng=8 as=5.44p ad=5.44p ps=32.68u pd=32.68u

* delayed turn-on for the first stage
* ond rises after on and falls with it. Until then the first stage stays off and its outputs float, so the
* drivers bring the outputs down on the Miller charge alone. The drawn wiring puts 17 to 23 fF on d1, d2 and
* late, so the inverters are 1.5 um long where 3 um served the schematic: on the extraction ond then rises
* 21 ns after on at ss, 0.95 V, 0 C and 10 ns at ff, 1.3 V, 70 C (43 and 22 ns at 3 um).
XMd1p d1 onb vdd vdd sg13_lv_pmos w=0.3u l=1.5u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMd1n d1 onb vss vss sg13_lv_nmos w=0.3u l=1.5u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMd2p d2 d1 vdd vdd sg13_lv_pmos w=0.3u l=1.5u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMd2n d2 d1 vss vss sg13_lv_nmos w=0.3u l=1.5u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMd3p late d2 vdd vdd sg13_lv_pmos w=0.3u l=1.5u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMd3n late d2 vss vss sg13_lv_nmos w=0.3u l=1.5u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMgap ondb on vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMgbp ondb late vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMgan ondb on gm vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMgbn gm late vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMgip ond ondb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMgin ond ondb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* tail and trim currents to the pair while on, to the loads while off
* Off, the loads keep their operating point behind open load switches, the pair's sources float, and the
* first-stage outputs ride with the outputs through Cc, so that the Miller charge outlasts the off phase.
XMton tsrc ondb tail vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMtoffp dp ond tail vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMtoffn dn ond tail vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMtrp sp ondb trp vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMtrn sn ondb trn vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMtrdp dp ond trp vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMtrdn dn ond trn vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* trim resistors; the trim current enters below them
* The input offset moves by the steered current times Rd plus the pair's own share, so one unit of
* 18.75 nA moves the filter output by 0.57 to 0.78 mV over corners and mismatch (trim bench).
XRdp tsrc sp vss rppd w=1u l=17.8u
XRdn tsrc sn vss rppd w=1u l=17.8u

* tail node capacitor
* Off, the floating pair sources follow the virtual grounds up through the pair's gate capacitance and rose
* 0.25 V above VDD at ss, 0.95 V, 0 C, into the tail switch's drain junction. 0.29 pF holds them under VDD.
XCtsrc tsrc vss cap_cmim w=14u l=14u

* input pair in its own well on tsrc, weak inversion at 2 uA, 60 um2 each for matching
* A wider pair costs SO3 phase margin faster than it buys offset: at 60u and 80u SO3 lost 3.8 and 6.4 deg at
* ff, 1.3 V, 0 C (schematic) for 3% and 5% less output offset sigma.
XMpairp o1p inp sp tsrc sg13_lv_pmos w=40u l=1.5u ng=4 as=13.6p ad=7.6p ps=82.72u pd=41.52u
XMpairn o1n inn sn tsrc sg13_lv_pmos w=40u l=1.5u ng=4 as=13.6p ad=7.6p ps=82.72u pd=41.52u

* loads: diode plus a cross pair at 0.9 of its width, 46 um2 a side at low gm/I for matching
* Each is drawn as two fingers in two rows for its common centroid, so it is written with ng=2 here and in
* the bias cell's replica. Half-width fingers carry another current per micron.
XMldp dp dp vss vss sg13_lv_nmos w=3u l=8u ng=2 as=1.02p ad=1.02p ps=7.36u pd=7.36u
XMldn dn dn vss vss sg13_lv_nmos w=3u l=8u ng=2 as=1.02p ad=1.02p ps=7.36u pd=7.36u
XMlxp dp dn vss vss sg13_lv_nmos w=2.7u l=8u ng=2 as=0.92p ad=0.92p ps=6.76u pd=6.76u
XMlxn dn dp vss vss sg13_lv_nmos w=2.7u l=8u ng=2 as=0.92p ad=0.92p ps=6.76u pd=6.76u

* load switches, open while off
* At 2u/0.13u the replica's switch dropped about 80 mV at ss, 0.95 V, 0 C and its mismatch cut the sinks off
* in one bias draw of 100. Two fingers of 2u halve the drop, and the replica takes the same switch.
XMlsp o1p ond dp vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMlsn o1n ond dn vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* output sources, never switched, 14 uA each, eight fingers of the vbp diode
XMsrcp outp vbp vdd vdd sg13_lv_pmos w=40u l=1u ng=8 as=13.6p ad=13.6p ps=80.68u pd=80.68u
XMsrcn outn vbp vdd vdd sg13_lv_pmos w=40u l=1u ng=8 as=13.6p ad=13.6p ps=80.68u pd=80.68u

* drivers, eight fingers against the replica's four
* 6.2u raises the second pole under SO3's load. The sources follow the drivers' current (bias cell), so the
* sinks keep 41 to 46% of the source current at every corner.
XMdrp outp o1p csp vss sg13_lv_nmos w=6.2u l=1u ng=8 as=2.108p ad=2.108p ps=14.08u pd=14.08u
XMdrn outn o1n csn vss sg13_lv_nmos w=6.2u l=1u ng=8 as=2.108p ad=2.108p ps=14.08u pd=14.08u

* common-mode sinks, eight fingers against the replica's four
* The replica's sink sets the held level of all three op-amps, so its fingers are 1.5 um wide for matching.
XMkp outp cmfb csp vss sg13_lv_nmos w=12u l=1u ng=8 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XMkn outn cmfb csn vss sg13_lv_nmos w=12u l=1u ng=8 as=4.08p ad=4.08p ps=24.68u pd=24.68u

* source switches; off, the outputs rail to VDD
XMswp csp on vss vss sg13_lv_nmos w=10u l=0.13u ng=8 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMswn csn on vss vss sg13_lv_nmos w=10u l=0.13u ng=8 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* Miller compensation, 0.67 pF, with 31 kOhm rppd nulling resistors that put the zero under the second pole
* A longer resistor helps SO3's margin at ss MOS with bcs passives but slows SO2, whose loop is the most
* damped, past 360 ns at ss, 0.95 V, 0 C.
XRzp o1p mzp vss rppd w=1u l=120u
XRzn o1n mzn vss rppd w=1u l=120u
XCcp0 mzp outp cap_cmim w=7u l=7u
XCcp1 mzp outp cap_cmim w=7u l=7u
XCcp2 mzp outp cap_cmim w=7u l=7u
XCcp3 mzp outp cap_cmim w=7u l=7u
XCcp4 mzp outp cap_cmim w=7u l=7u
XCcp5 mzp outp cap_cmim w=7u l=7u
XCcp6 mzp outp cap_cmim w=7u l=7u
XCcp7 mzp outp cap_cmim w=7u l=7u
XCcp8 mzp outp cap_cmim w=7u l=7u
XCcn0 mzn outn cap_cmim w=7u l=7u
XCcn1 mzn outn cap_cmim w=7u l=7u
XCcn2 mzn outn cap_cmim w=7u l=7u
XCcn3 mzn outn cap_cmim w=7u l=7u
XCcn4 mzn outn cap_cmim w=7u l=7u
XCcn5 mzn outn cap_cmim w=7u l=7u
XCcn6 mzn outn cap_cmim w=7u l=7u
XCcn7 mzn outn cap_cmim w=7u l=7u
XCcn8 mzn outn cap_cmim w=7u l=7u

* common-mode feedback: sense Cs from each output, level shift Cls = Cs from on
* Cls VDD / 2Cs moves the output common mode down by VDD/2 at turn-on. Five units a side keep a fF of
* coupling from cmfb to a clock line under 2 mV of common mode at 1.3 V.
XCsp0 cmfb outp cap_cmim w=7u l=7u
XCsp1 cmfb outp cap_cmim w=7u l=7u
XCsp2 cmfb outp cap_cmim w=7u l=7u
XCsp3 cmfb outp cap_cmim w=7u l=7u
XCsp4 cmfb outp cap_cmim w=7u l=7u
XCsn0 cmfb outn cap_cmim w=7u l=7u
XCsn1 cmfb outn cap_cmim w=7u l=7u
XCsn2 cmfb outn cap_cmim w=7u l=7u
XCsn3 cmfb outn cap_cmim w=7u l=7u
XCsn4 cmfb outn cap_cmim w=7u l=7u
XCls0 cmfb on cap_cmim w=7u l=7u
XCls1 cmfb on cap_cmim w=7u l=7u
XCls2 cmfb on cap_cmim w=7u l=7u
XCls3 cmfb on cap_cmim w=7u l=7u
XCls4 cmfb on cap_cmim w=7u l=7u
* The sinks' gate-drain capacitance adds to Cs, so Cls gets a fifth of a unit more, half its width and 0.4 of
* its length, which centres the output common mode at the phase ends within a few mV (schematic).
XCls5 cmfb on cap_cmim w=3.5u l=2.8u

* hold cmfb at vbn while off; sized for its small overdrive at ss, 0 C, 0.95 V
XMhold cmfb hold vbn vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends so_opamp
