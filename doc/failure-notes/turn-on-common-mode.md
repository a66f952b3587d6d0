# Output common mode still 40 to 95 mV off 100 ns after turn-on

The settle bench read `cm_error_mv` of 88 to 95 mV at tt, 0.95 V and 1.3 V, 70 C, with the first `so_opamp`
(4 uA tail), against the 30 mV limit. The common mode fell from VDD to within 190 mV in 50 ns, then crawled,
and reached VDD/2 only about 230 ns after the phase started.

Cause: at turn-on the outputs drop by VDD/2 and pull the Miller capacitors' other plates, the first-stage outputs,
down with them. The drivers then turn off until the first stage has recharged 0.3 pF by VDD/2 from half the tail
current, about 80 ns at 2 uA, and the common-mode loop (3 to 5 MHz) only then finishes. In weak inversion this
time is set by the op-amp's unity-gain frequency, VDD/2 / (2 pi GBW n UT), whatever the tail current.

Fix so far: the tail went to 8 uA with 6 kOhm more degeneration, which keeps the bandwidth and doubles the
recharge current. The settle bench at ss then gave 37 to 82 mV over its four points (schematic). Supply current
rose to 94.5 uA at tt, 1.0 V. The row `cm_turn_on` stays open and listed, with `startup`, which judges the same
window.

Fix: the repaired op-amp keeps the Miller charge across the off phase instead of returning it at every
turn-on. While off, drain switches part the first-stage outputs from their loads, the tail and the trim current
run into the loads so that these keep their operating point, and the pair's sources float. The first-stage
outputs then ride VDD/2 up and down with the outputs through Cc. At turn-on the first stage waits about 10 to
40 ns (`ond`, a slow inverter chain inside the op-amp), so the drivers bring the outputs back on the stored charge
alone before the loads reconnect. The tail went back to 4 uA and the degeneration to the trim resistor alone. The
figures of the repaired op-amp are in the README's results table.
