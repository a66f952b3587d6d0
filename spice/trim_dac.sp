* trim_dac six-bit current steering

.subckt trim_dac t0 t1 t2 t3 t4 t5 trp trn itrim vdd vss

* A 1u/56u unit finger (56 um2) in moderate inversion keeps the mid-code DNL near 0.03 LSB sigma. At the
* gm/I of the former 2u/16u finger the same match took 220 um2 a unit and 73 pF on itrim. Each bit is one
* device of 2^k fingers, never m=: the kit's mismatch scales with the device's whole area, so a bit draws the
* spread of 2^k independent units, and the filter benches evaluate 6 devices where 63 would cost a third of
* their time.

* mirror bit 0, 1 unit finger
XU0 src0 itrim vdd vdd sg13_lv_pmos w=1u l=56u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* mirror bit 1, 2 unit fingers
XU1 src1 itrim vdd vdd sg13_lv_pmos w=2u l=56u ng=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* mirror bit 2, 4 unit fingers
XU2 src2 itrim vdd vdd sg13_lv_pmos w=4u l=56u ng=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* mirror bit 3, 8 unit fingers
XU3 src3 itrim vdd vdd sg13_lv_pmos w=8u l=56u ng=8 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* mirror bit 4, 16 unit fingers
XU4 src4 itrim vdd vdd sg13_lv_pmos w=16u l=56u ng=16 as=5.44p ad=5.44p ps=32.68u pd=32.68u

* mirror bit 5, 32 unit fingers
XU5 src5 itrim vdd vdd sg13_lv_pmos w=32u l=56u ng=32 as=10.88p ad=10.88p ps=64.68u pd=64.68u

* A high pin steers its bit to trp through the pMOS gated by the local complement.
* The steering devices of bits 3 to 5 are shorter and wider with their current, so every unit sees the
* same drain voltage. With 1u/1u devices bit 5's units sat 40 mV lower than bit 0's, which near their
* saturation edge at 0.95 V moved the mid-code step by 4% of an LSB against 1.1 V (ss, 70 C). trp takes
* 0.027 nA at code 0 at ff, 1.3 V, 70 C (schematic), and the static inverters draw only leakage.

* steer bit 0
XI0p t0b t0 vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XI0n t0b t0 vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XS0p trp t0b src0 vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS0n trn t0 src0 vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* steer bit 1
XI1p t1b t1 vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XI1n t1b t1 vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XS1p trp t1b src1 vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS1n trn t1 src1 vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* steer bit 2
XI2p t2b t2 vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XI2n t2b t2 vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XS2p trp t2b src2 vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS2n trn t2 src2 vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* steer bit 3
XI3p t3b t3 vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XI3n t3b t3 vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XS3p trp t3b src3 vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS3n trn t3 src3 vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* steer bit 4
XI4p t4b t4 vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XI4n t4b t4 vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XS4p trp t4b src4 vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XS4n trn t4 src4 vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* steer bit 5
XI5p t5b t5 vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XI5n t5b t5 vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XS5p trp t5b src5 vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XS5n trn t5 src5 vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

.ends trim_dac
