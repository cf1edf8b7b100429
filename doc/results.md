# Results

This page records what the first slice of toage gives: clock-to-QN and pin capacitance of DFFHQNx1 and DFFHQNx3, fresh and after ten years under the sample workload, at the tt corner. Each figure names the run that made it.

## Runs

| run | what was run | where |
|---|---|---|
| S | `make lib` on `scenarios/sample.toml` at commit b6f21ce, with 8 workers, then `signoff run signoff/toage.toml` | build/ of the development checkout, 2026-12-19 to 20 |
| C | `make samples` (the CI sample, `scenarios/ci.toml`) at commit b6f21ce, then `signoff run signoff/ci.toml` | the same checkout; the committed `liberty/` files were written again at commit 847dbc4 from the same cached sessions, with a corrected comment and the same numbers |
| T | trial sessions of the clock-to-Q deck on DFFHQNx1 at tt, full 7 × 7 grid, with the deck's time-step settings varied | scratch folders on 2026-12-19, not kept |
| Q | one stress session of DFFHQNx1 under the CI workload with a data toggle probability of 0.01 and seed 18, read over the drawn sequence alone and over the whole window | a scratch script on 2026-12-19, not kept |

Runs S and C share the bench cache, so the clock-to-Q and capacitance sessions of DFFHQNx1 ran once and served both.

## Sign-off

Both configurations end in SIGNOFF PASS. The arcs check simulates each table again at one grid point and one point between grid points, and its bound is 5 % or 2 ps, whichever is larger.

| configuration | run | kit median at tt_fresh | cell | corner | worst arc item | table | ngspice | error |
|---|---|---|---|---|---|---|---|---|
| ci | C | 3.97 % | DFFHQNx1 | tt_fresh | QN fall transition, between points | 22.86 ps | 23.21 ps | 0.35 ps (1.51 %) |
| ci | C | | DFFHQNx1 | tt_10y | QN rise transition, 40 ps and 46.08 fF | 240.36 ps | 242.38 ps | 2.02 ps (0.83 %) |
| toage | S | 3.97 % | DFFHQNx3 | tt_fresh | QN rise transition, between points | 35.00 ps | 35.37 ps | 0.37 ps (1.05 %) |
| toage | S | | DFFHQNx3 | tt_10y | QN fall transition, between points | 54.24 ps | 54.83 ps | 0.60 ps (1.09 %) |

The DFFHQNx1 rows of run S equal those of run C. The kit median is not judged at tt_10y, which sets `unlike_kit` (R7). The liberty check notes that setup and hold of D are left out, as `signoff/pending` lists.

Pin capacitances of run S, against signoff's charge over the swing:

| cell | corner | pin | ours | signoff's range |
|---|---|---|---|---|
| DFFHQNx1 | tt_fresh | CLK | 0.4695 fF | 0.4684 to 0.4694 fF |
| DFFHQNx1 | tt_fresh | D | 0.5473 fF | 0.4687 to 0.5129 fF |
| DFFHQNx1 | tt_10y | CLK | 0.4613 fF | 0.4597 to 0.4604 fF |
| DFFHQNx1 | tt_10y | D | 0.5289 fF | 0.4555 to 0.4967 fF |

Our D value lies above signoff's range because we integrate each edge's charge until the next edge, and with CLK low the master latch switches behind D and draws charge after the ramp. The kit gives 0.5588 fF for D.

## Ageing at 20 ps and 2.88 fF

`toage ratios scenarios/sample.toml` on run S:

| cell | table | fresh | ten years | aged / fresh |
|---|---|---|---|---|
| DFFHQNx1 | cell_rise | 66.67 ps | 76.41 ps | 1.146 |
| DFFHQNx1 | cell_fall | 66.93 ps | 75.60 ps | 1.129 |
| DFFHQNx1 | rise_transition | 38.11 ps | 43.02 ps | 1.129 |
| DFFHQNx1 | fall_transition | 36.39 ps | 39.74 ps | 1.092 |
| DFFHQNx3 | cell_rise | 72.06 ps | 82.80 ps | 1.149 |
| DFFHQNx3 | cell_fall | 79.82 ps | 91.84 ps | 1.150 |
| DFFHQNx3 | rise_transition | 30.00 ps | 33.40 ps | 1.113 |
| DFFHQNx3 | fall_transition | 33.65 ps | 37.89 ps | 1.126 |

## Stress and shifts

Under the sample workload (1 ns period, clock duty 0.3, data toggle 0.1, 256 drawn cycles and their complement, 125 °C, 0.7 V), run S gives these stress fractions and ten-year shifts for DFFHQNx1. The PBTI prefactor is half the NBTI one.

| devices | gate net | stress fraction | ΔVth at ten years |
|---|---|---|---|
| M12 (PMOS, source VDD) | CLK | 0.7005 | 50.0 mV |
| M13, M15, M20 (PMOS) | internal clock | 0.30 to 0.35 | 43.5 to 44.6 mV |
| M16, M19 (PMOS) | internal clock | 0.15 | 38.7 to 38.8 mV |
| M14, M17, M18, M21 to M23 (PMOS) | D and the latch nodes | 0.50 | 47.2 to 47.3 mV |
| M1 (NMOS) | internal clock | 0.70 | 25.0 mV |
| M2, M5, M6, M9 to M11 (NMOS) | D and the latch nodes | 0.50 | 23.6 to 23.7 mV |
| M0, M3, M8 (NMOS) | CLK and internal clock | 0.30 to 0.35 | 21.7 to 22.3 mV |
| M4, M7 (NMOS) | internal clock | 0.15 | 19.3 to 19.4 mV |

Two hand calculations check these figures. The PMOS gated by CLK with its source at VDD is stressed while CLK is low, so its fraction should be 1 − 0.3 = 0.7, and it reads 0.7005. The calibration pins the most-stressed PMOS of the sample's cells, M14 of DFFHQNx3 at a fraction of 0.700513, to 50 mV. Under rd_h2 M12 of DFFHQNx1 should then shift 50 mV × (0.700505 / 0.700513)^(1/6) = 49.9999 mV, which is what the shift table holds. The stack M16 and M17 has fractions 0.15 and 0.50, so a shift placed on the wrong device of the stack would show.

## Time step of the clock-to-Q bench

Run T compared deck settings on the full grid of DFFHQNx1 at tt. With a 20 ps maximum step, the results moved by up to 2.2 ps when the relative tolerance went from 1e-3 to 1e-4, and an aged netlist with every shift zero missed the fresh tables at 70 of 196 entries, by up to 0.93 ps beyond the zero-shift bound of 0.1 % or 0.05 ps. A step of a twentieth of the expected transition still missed at 13 entries, by up to 1.19 ps beyond the bound. With the breakpoint windows that the deck now has, every entry met the bound, the worst lying 0.035 ps inside it, and each session took about 145 s of one core in that trial. The zero-shift test of the suite checks this on every run.

Some aged sessions still take long. In run S the ten-year sessions took about 14 minutes against about 5 for the fresh ones, because at a few large-load points the solver takes very small steps while floating latch nodes drift. A charge tolerance of 1e-16 or 1e-15 C lets the step collapse altogether at those points, so we keep 1e-18 C.

## Settling before the measured edge (R15)

The design review read clock-to-QN 5.2 % low at 320 ps and 46.08 fF with 300 ps of settling. Our bench does not reproduce that. At about 300 ps between edges the first measured clock-to-QN read 265.47 ps against 265.45 ps under the rule, on the 20 ps step of the bench's first version, and the transient ended before the second output transition was over, which the bench reports as an error. `tests/test_bench.py` keeps both facts as checks, with the rule against three times its settling.

## Seed at low data activity (second review, case 5)

Run Q drew no data toggle at all with seed 18, so D stayed low over the drawn 256 cycles. Over that sequence alone the PMOS gated by D (M14) read a stress fraction of 1.0 and the NMOS gated by D (M2) 0.0, the failure the case describes. Over the whole window, with the complement appended, they read 0.5013 and 0.4987.

## CI time

A clean clone of commit a38ba3b ran `.ci/run` on two cores with an empty HOME and ended in SIGNOFF PASS.

| step | time |
|---|---|
| system packages | 0 s |
| Python environment | 61 s |
| tests, 87 passed | 872 s |
| CI sample | 1360 s |
| signoff | 9 s |

The zero-shift test and the settling test take most of the test step, and the ten-year clock-to-Q session most of the CI sample.
