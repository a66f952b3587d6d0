# The trim step rose 10% from 0.95 V to 1.3 V

In the CI run of commit bbc6db3 every corner's `trim.step_mv` rose by about 11% from 0.95 V to 1.3 V (tt, 0 C:
0.613 to 0.681 mV), so a code chosen at 1.1 V and held would move a part that needs 13 mV of correction by about
0.7 mV at either supply end.

Cause: the `itrim` mirror's nMOS (XMn4, two 0.5u/4u fingers) had its drain on `itrim`, one pMOS diode drop under
VDD, while the reference diode XMn0 sits at its own gate voltage. In operating points of the trim bench's DC deck
at tt, 27 C, code 31 (schematic, nominal devices), the drain was at 0.59, 0.74 and 0.94 V at 0.95, 1.1 and 1.3 V
against 0.27 V on XMn0, and XMn4 carried 285, 297 and 313 nA (+9.8% over the range). The DAC units followed their
diode to within 0.5% (17.75, 18.59 and 19.59 nA a unit). SO1's tail (3.32 to 3.73 uA) and pair gm (54 to 59 uS) moved
too, but the offset a code sets is the steered current times the trim resistor once the pair's currents balance, so
neither reaches the step. ss and ff at 0, 27 and 70 C gave the same +9% to +12% on the unit.

Fix: a cascode (XMn4c) holds XMn4's drain near XMn0's, biased from two stacked diodes on about 40 nA from `vbt`.
XMn4 now has three fingers and XMu twenty, so the unit stays near 19 nA. The same operating points give 18.77,
18.94 and 19.13 nA a unit at tt, 27 C. What is left comes in about equal parts from the reference source's 50 MOhm
(the bench's `iref` rises 0.7% from 0.95 V to 1.3 V), from the cascode bias, whose current follows `vbt`, and
from the units' own drain voltage.
