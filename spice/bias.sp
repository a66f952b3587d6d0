* bias mirrors and replica

.subckt bias iref vbt vbt1 vbp vbn vcmi itrim vdd vss

* Every mirror is built from equal fingers, because narrow devices in this kit carry visibly less current
* per micron than wide ones. nMOS finger 0.5u/4u carries 0.125 uA, pMOS tail finger 2u/2u 0.5 uA, by ratio.
* At tt, 1.1 V, 27 C the mirrors run about 16% over that (sweeps/bias_op.sp): vbt 1.16 uA, vbt1 0.88 uA,
* vcmi 1.78 uA, itrim 1.22 uA. vbp carries 6.47 uA there and follows the drivers over corners.

* reference diode, 1 uA in
XMn0 iref iref vss vss sg13_lv_nmos w=4u l=4u ng=8 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* vbt, 1 uA in two fingers of the op-amp tail
* SO1's output common mode follows the current ratio of its tail to the first-stage replica, which the vbt
* and vbt1 diodes set. Two fingers each cut that spread by 1.4.
XMn1 vbt iref vss vss sg13_lv_nmos w=4u l=4u ng=8 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMpt vbt vbt vdd vdd sg13_lv_pmos w=4u l=2u ng=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* vbt1, 0.75 uA in two tail fingers; SO1's tail then gives 3 uA and the trim DAC's 63 units of 3 iref/160 the rest
XMn2 vbt1 iref vss vss sg13_lv_nmos w=3u l=4u ng=6 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMpt1 vbt1 vbt1 vdd vdd sg13_lv_pmos w=4u l=2u ng=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* vbp, five driver fingers at o1r into three source fingers
* Each source then carries 5/3 of its driver's current at every corner, so the sinks keep 41 to 46% of it
* (replica, nominal). Mirrored from iref, the sources left the sinks 13% at ff, 1.3 V, 70 C, where the
* replica's mismatch then moved vbn by 19 mV sigma. XMn3s copies the source switch's drop. Three diode
* fingers bring vbp back within 1 mV 29 to 157 ns after a clock edge over tt, ss and ff (README, Results).
XMn3 vbp o1r nsw vss sg13_lv_nmos w=3.875u l=1u ng=5 as=1.3175p ad=1.3175p ps=9.64u pd=9.64u
XMn3s nsw vdd vss vss sg13_lv_nmos w=6.25u l=0.13u ng=5 as=2.125p ad=2.125p ps=14.2u pd=14.2u
XMpp vbp vbp vdd vdd sg13_lv_pmos w=15u l=1u ng=3 as=5.1p ad=5.1p ps=30.68u pd=30.68u

* itrim, 1.25 uA into 16 fingers of 1u/14.3u, each carrying four DAC units of 19 nA
* The diode's fingers are a quarter of the unit's length, so its gate adds 1.7 pF where full-length fingers
* would add 27 pF, and its 1.25 uA gives the 27 pF line a time constant near 2 us. The fingers are 14.3u
* rather than a quarter of 56u long to set the LSB back to that of the 2u/16u units. 1.875 uA gave 1.4 us
* but left 1.3 uA of the supply limit.
* A cascode holds XMn4's drain near the reference diode's. Left on itrim, the drain followed VDD and
* raised the trim step by 10% from 0.95 V to 1.3 V.
XMn4 ntc iref vss vss sg13_lv_nmos w=5u l=4u ng=10 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMn4c itrim ncas ntc vss sg13_lv_nmos w=5u l=4u ng=10 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMu itrim itrim vdd vdd sg13_lv_pmos w=16u l=14.3u ng=16 as=5.44p ad=5.44p ps=32.68u pd=32.68u

* DAC cascode bias, two stacked diodes on about 40 nA
* The diodes are 1u wide to put ntc 70 mV lower than 0.5u ones did: the moderate-inversion units hold itrim
* at 0.41 V at ss, 0.95 V, 0 C, and XMn4c keeps 0.2 V there.
XMcb ncas vbt vdd vdd sg13_lv_pmos w=1u l=16u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMct ncas ncas nmid vss sg13_lv_nmos w=1u l=16u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMcd nmid nmid vss vss sg13_lv_nmos w=1u l=16u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* itrim start-up aid
* itrim starts near VDD, and XMn4 alone brings it down in about 3 us. While XMus (twelve units) carries
* less than XMn4s's 0.125 uA, that is below about half its final current, aid stays low and XMusw pulls
* itrim down through 100 kOhm. Settled, aid sits near VDD and the aid draws only XMn4s's current. The
* resistor keeps pull on a DC path: with an nMOS sink on iref in its place, the trim bench's operating
* point hit a singular matrix in gmin stepping.
XMus aid itrim vdd vdd sg13_lv_pmos w=3u l=14u ng=3 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMn4s aid iref vss vss sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMusw itrim aid pull itrim sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XRpull pull vss vss rppd w=0.5u l=190u

* vcmi, 1.5 uA in 133 kOhm of rppd
XMpc vcmi vbt vdd vdd sg13_lv_pmos w=6u l=2u ng=3 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XRc vcmi vss vss rppd w=0.5u l=253u

* first-stage replica: one side of the op-amp at balance, its diode and cross device both diode-connected
XMpo o1r vbt vdd vdd sg13_lv_pmos w=8u l=2u ng=4 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMlso o1r vdd dr vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* The loads take the op-amp's two half-width fingers: with one finger each, SO1's common mode sat 26 mV
* under VDD/2 at ss, 0.95 V, 0 C on the extraction.
XMldo dr dr vss vss sg13_lv_nmos w=3u l=8u ng=2 as=1.02p ad=1.02p ps=7.36u pd=7.36u
XMlxo dr dr vss vss sg13_lv_nmos w=2.7u l=8u ng=2 as=0.92p ad=0.92p ps=6.76u pd=6.76u

* output-stage replica at half size, from the op-amp's own fingers
* Its mismatch moves the held level of all three op-amps at once, so it gets four fingers of each device.
* An amplifier sets vbn so that the replica's output sits at VDD/2, where the op-amp's outputs sit. A
* diode-connected sink would hold it near 0.3 V instead, and the drivers' drain-induced lowering at L = 1 um
* would then put the outputs about 0.2 V low.
XMpr rx vbp vdd vdd sg13_lv_pmos w=20u l=1u ng=4 as=6.8p ad=6.8p ps=41.36u pd=41.36u
XMdr rx o1r csr vss sg13_lv_nmos w=3.1u l=1u ng=4 as=1.054p ad=1.054p ps=7.56u pd=7.56u
XMkr rx vbn csr vss sg13_lv_nmos w=6u l=1u ng=4 as=2.04p ad=2.04p ps=13.36u pd=13.36u
XMswr csr vdd vss vss sg13_lv_nmos w=5u l=0.13u ng=4 as=1.7p ad=1.7p ps=11.36u pd=11.36u

* VDD/2 from two equal pMOS diodes, each with its well on its own source
XMhu half half vdd vdd sg13_lv_pmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMhl vss vss half half sg13_lv_pmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* replica amplifier, 0.5 uA from one tail finger; rx above VDD/2 raises vbn
XMat at vbt vdd vdd sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMap am rx at at sg13_lv_pmos w=4u l=2u ng=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMan vbn half at at sg13_lv_pmos w=4u l=2u ng=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMam am am vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMao vbn am vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* decoupling
* The reference node gets about 1.5 pF. With 0.15 pF the whole filter's transient stopped with a time step
* too small on iref a few ns after a clock edge, and with 0.6 pF it stopped again once the vbp mirror's
* 84 um2 of gate left iref (settle bench, ss, 0.95 V, 0 C, code 63).
XCiref iref vss cap_cmim w=32u l=32u
XCvbn vbn vss cap_cmim w=20u l=20u
XCvcmi vcmi vss cap_cmim w=28u l=28u
XCvbp vdd vbp cap_cmim w=14u l=14u
XCvbt vdd vbt cap_cmim w=10u l=10u
XCvbt1 vdd vbt1 cap_cmim w=10u l=10u

.ends bias
