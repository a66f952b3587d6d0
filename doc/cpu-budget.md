# CPU budget

Every filter transient is one ngspice thread on the whole transistor filter (about 300 MOS, the three op-amps from
their extraction), and the sign-off runs eight at once on eight cores. A simulated clock cycle costs about 3.2
CPU-seconds with the machine otherwise idle and 3.5 to 4.2 CPU-seconds with eight runs at once. CI's wall time is
therefore about the benches' CPU-seconds over eight, plus two minutes for the unit tests, the layout, DRC, LVS and
the extraction.

## Present benches

In the CI run of commit 01ac69b the sign-off benches took 8,082 CPU-seconds and CI 17.7 minutes (the README's CPU
table). They started from reset and waited out the filter's start before, which cost 17,260 CPU-seconds and 37 to
48 minutes in the CI run of 56b0547.

| Bench | Cycles before | Cycles now | Runs | CPU-seconds now |
|---|---|---|---|---|
| `response` | 132 | 67 | 13 | 3,306 |
| `settle` | 76 | 25 | 12 | 1,295 |
| `startup` | 41 | 21 | 12 | 959 |
| `supply` | 50 | 35 | 1 | 111 |
| `trim` (transient at tt) | 45 | 30 | 20 of 56 | 2,307 |
| `loop`, `noise`, `loop` of `so_opamp` | AC | AC | 25 | 105 |

Against the 76-cycle `settle`, 132-cycle `response`, 41-cycle `startup` and 50-cycle `supply` of the same circuit
(runs of `signoff sim signoff/rajah.toml response settle startup supply` on a copy of the tree before the benches
changed, not kept), the figures moved by less than a tenth of their margins: `settling` 360.97 ns to 363.64 ns,
`cm_turn_on` 16.38 mV to 16.73 mV, `startup` 16.33 mV to 15.88 mV, `main_corners` 1.091% to 1.137%, `f3db` 10.088
kHz to 10.100 kHz and `gain` 0.047 dB to 0.041 dB at their worst points. The comparison also carries the trim DAC's
new units and the well junction estimate, which changed with the benches.

## Benches still to come

One short run of each kind, on the circuit of commit 01ac69b at tt, 1.1 V, 27 C with nothing else running (hand
copies of the `response` deck, not kept), gives the cost per run:

| Run | Cycles | CPU-seconds alone | Runs in CI | CPU-seconds in CI |
|---|---|---|---|---|
| model bench: a transistor step from design values, for the corner frequency | 40 | 125 | 12 | about 1,800 |
| model bench: block runs (each op-amp's DC transfer in its network, a settling run) | DC and 2 | about 10 a point, from the trim bench's DC deck (1.4 to 1.9 s) | 12 | about 150 |
| trim confirmation: a transient from the settled state at the chosen code | 12 | 39 | 56 | about 2,500 |

With 15% for the load of eight runs at once, the two new benches add about 4,500 CPU-seconds, which puts the
sign-off at about 12,600 CPU-seconds and CI at about 28 minutes on eight cores, inside the 45 minutes allowed and
near the 30 aimed at. A confirmation transient of 12 cycles sees only part of a model error, because the filter's
poles decay with 22.5 cycles, so it must fit the two known modes as the trim bench's transient does; a longer
confirmation costs 3.7 CPU-seconds a cycle and sample, 200 CPU-seconds a cycle over the 56 samples.
