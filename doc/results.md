# Results

This page records what toage gives so far: clock-to-QN, setup and hold of every data input and pin capacitance of DFFHQNx1, DFFHQNx3, the scan flop SDFHx1 and the SL twin of DFFHQNx1, and the delays, constraints and pin capacitances of the latch DHLx2 and the clock gate ICGx1, fresh and after ten years under the sample workload, at the tt corner, the checks of the shift chain, and what the benches cost. Each figure names the run that made it.

The margin trial of run M moved the sample to a clock duty of 0.5, a data toggle probability of 0.5 and a PBTI fraction of 1.0, from 0.3, 0.1 and 0.5. The CI sample follows the sample. Runs N, R, C5, S4, K7, C6, S5, W, C7, S6, K9, S7, L, K10, C8, P2, K12, S8, S8R, P3, C9, C10, C11, C12, S9, K16 and K19 use the present sample workload, and every earlier run used the earlier one. Run S8's sample also holds the scan flop, with SE low and SI toggling as D does, and the SL twin. Runs C6 and S5 ran the constraint search of commit 83858b2, the bisection, and runs W, C7, S6, K9, S7 and K10 the search by margins. Runs C11, C12, S9, K16 and K19 add the plateau rule, and the CI sample of runs C10, C11, C12, K16 and K19 takes 80 ps on its CLK axis. Run S10's sample adds the latch and the clock gate, whose enable toggles as the data does, and run S12's the set/reset flop, whose RESETN pulses with a probability of 0.02 a cycle and whose SETN is tied off.

## Runs

| run | what was run | where |
|---|---|---|
| K42 | `.ci/run` on a clean clone of commit 5d94fa8, under `taskset -c 0,1` with an empty HOME | a clean clone, 2026-12-22 |
| K41 | `.ci/run` on a clean clone of commit 6b5a729, under `taskset -c 0,1` with an empty HOME | a clean clone, 2026-12-22 |
| K40 | `.ci/run` on a clean clone of commit 0d6c066, the Verilog views, under `taskset -c 0,1` with an empty HOME, while run V1 and single test files ran on other cores | a clean clone, 2026-12-22 |
| V1 | `toage verilog` and `toage views-check` at commit 0d6c066 on run A6's build folder, then `signoff run signoff/toage.toml` on it with the views in its `verilog` key, and the clock-to-QN bench of `tests/test_verilog.py` in Icarus Verilog 13 on views of the committed samples, from a scratch script not kept in the repository | run A6's build folder, 2026-12-22 |
| A6 | `make lib` on `scenarios/sample.toml` at commit 961a4d1, the refinement's band test, from a hard-linked copy of run A5's build folder and cache, in which no session ran, then `signoff run signoff/toage.toml` and `toage unseen` on the five sample point files with the pending list | a clean clone, 2026-12-22 |
| U1 | `toage unseen` with 2 workers on run L1's libraries, on `tests/cases/unseen_latch_drawn_point.csv`, `tests/cases/unseen_latch_points.csv` and `tests/cases/unseen_clock_gate_points.csv` | run L1's build folder, 2026-12-22 |
| L1 | `make lib` at commit e92f8cc on the CI sample with the latch and the clock gate added, its scenario `scenarios/ci.toml` with DHLx2 and ICGx1 among its cells and SE low and ENA toggling as in the sample, with 2 workers and a copy of run C15's bench cache, while run A5 ran eight workers | a build folder of its own, 2026-12-22 |
| A5 | `make lib` on `scenarios/sample.toml` at commit e92f8cc, with breakpoints to the end of the clock ramp, with 8 workers and an empty bench cache of its own, while runs L1 and U1 used two workers more for its first 45 minutes. It stopped at two refinement rows that no longer missed, and `make lib` from the same cache then wrote its libraries with the pending list of this page's commit less those rows and the clock gate's two arcs rows. Then `signoff run signoff/toage.toml` and `toage unseen` on the five sample point files with the pending list | a clean clone, 2026-12-22 |
| C15 | `make samples` at commit e92f8cc with 8 workers and an empty bench cache, whose libraries became the committed samples | a clean clone, 2026-12-22 |
| K36 | `.ci/run` on a clean clone of commit 9393a7e, under `taskset -c 0,1` with an empty HOME | a clean clone, 2026-12-22 |
| K35 | `.ci/run` on a clean clone of commit c99d4d5, under `taskset -c 0,1` with an empty HOME | a clean clone, 2026-12-22 |
| A4 | `make lib` on `scenarios/sample.toml` at commit b579973, the guard band and both starts, with 8 workers and a bench cache that the delay and capacitance sessions of the same build folder had filled, which stopped at a trial that ngspice halted | a build folder of its own, 2026-12-22 |
| C14 | `make samples` at commit b579973 with 2 workers and an empty bench cache, whose libraries became the committed samples | a build folder of its own, 2026-12-22 |
| I | the idle study: one trial at each of 36 points of the sample's aged tables, after idles of 0.33, 1, 3, 10 and 30 ns and at the shortest idle with every time step halved, and settling runs of up to 1 ms at two points, on the working tree of branch `settle` | a scratch script, 2026-12-22, not kept in the repository |
| C13 | `make lib` and `make unseen` on `scenarios/ci.toml` at commit ef3fac6, the guard band without the settled start, with 4 workers and an empty bench cache | a build folder of its own, 2026-12-22 |
| Z0, Z1, Z2 | `toage run` on `scenarios/sample.toml` at commits fa7719e, 1f7256b and 8c5ce0f, with 8 workers and a bench cache of hard links to every session of runs A1 and A3, each recording the cache keys of the sessions that it asked for. No session ran, so each key's time comes from run A1's or run A3's run folder | clean clones, 2026-12-22, with a recording script not kept in the repository |
| A3 | `make` on `scenarios/sample.toml` at commit 8c5ce0f, with 8 workers on an otherwise idle machine and an empty bench cache of its own, then `signoff run signoff/toage.toml` on its libraries and `toage compare` of its libraries against run A1's and of run A1's against its own | a clean clone, 2026-12-22 |
| K33 | `.ci/run` on a clean clone of commit 3961170, under `taskset -c 0,1` with an empty HOME, on an otherwise idle machine | a clean clone, 2026-12-22 |
| K32 | `.ci/run` on a clean clone of commit fa7719e, under `taskset -c 0,1` with an empty HOME, on an otherwise idle machine | a clean clone, 2026-12-22 |
| K31 | `.ci/run` on a clean clone of commit f9cff19, under `taskset -c 0,1` with an empty HOME, on an otherwise idle machine | a clean clone, 2026-12-22 |
| K30 | `.ci/run` on a clean clone of commit 4862d0f, under `taskset -c 0,1` with an empty HOME, while run B2 used five other cores | a clean clone, 2026-12-22 |
| B2 | `make` on `scenarios/sample.toml` at commit 174854b, run E1's method, with 5 workers under `taskset -c 3-7` and a hard-linked copy of run A1's bench cache, then `toage compare` of run A1's libraries against its own and of its own against run A1's | a clean clone, 2026-12-22 |
| A1 | `make` on `scenarios/sample.toml` at commit fe7a60b, with 8 workers on an otherwise idle machine and an empty bench cache of its own, then `signoff run signoff/toage.toml` on its libraries | a clean clone, 2026-12-21 |
| K28 | `.ci/run` on a clean clone of commit 895ae01, under `taskset -c 0,1` with an empty HOME, while run E3 used the other six cores | a clean clone, 2026-12-21 |
| E3 | `make lib` on run E1's scenario and pending list at commit 895ae01, with 6 workers under `taskset -c 2-7` and an empty bench cache of its own, then `toage compare` of its libraries against run E1's | a clean clone, 2026-12-21 |
| E2 | `make lib` on run E1's scenario and pending list at commit aed3b53, with 2 workers under `taskset -c 0,1` and a copy of run E1's bench cache, then at commit 3f7bb13 from the cache that this left; both stopped at the aged recovery of RESETN, which still missed after refinement | a clean clone, 2026-12-21 |
| J | single trials at the crossing and 0.3 ps either side with breakpoints along the data ramps every 4, 8 and 10 ps, on DFFHQNx1's setup and hold, the set/reset flop's recovery and removal of RESETN and the latch's setup and hold, at eight pairs of slews from 5 to 320 ps, fresh and on a netlist with 40 mV on every device, each crossing found by our search at 4 ps, at commit aed3b53, then six of them again at 2, 3 and 3.5 ps | scratch scripts, 2026-12-21, not kept in the repository |
| H | hold trials of DFFHQNx1 and removal trials of the set/reset flop's RESETN at 5 and 320 ps on both pins and at mixed slews, with the preparing data move at the clock's fall and during its high phase, against the timeline of commit 174854b | scratch scripts, 2026-12-21, not kept in the repository |
| E1 | `make lib` on a copy of `scenarios/sample.toml` that holds DFFHQNx1, DHLx2 and DFFASRHQNx1 alone, with the pending list's rows of the other cells taken out, at commit 174854b, with 7 workers under `taskset -c 1-7` and an empty bench cache of its own | a clean clone, 2026-12-21 |
| K27 | `.ci/run` on a clean clone of commit cc9d773, under `taskset -c 0,1` with an empty HOME, on an otherwise idle machine after run S12's unseen points | a clean clone, 2026-12-21 |
| K26 | `.ci/run` on a clean clone of commit 5ff077e, under `taskset -c 0,1` with an empty HOME, while run S12's refinement ran eight workers on all eight cores | a clean clone, 2026-12-21 |
| K25 | `.ci/run` on a clean clone of commit fdcc1bd, under `taskset -c 0,1` with an empty HOME, while run S12's fresh tables used the other six cores | a clean clone, 2026-12-21 |
| S12 | `toage run` on `scenarios/sample.toml` with the set/reset flop added, at commit 459aa30, with 6 workers under `taskset -c 2-7` and the bench cache that an interrupted start of the same build at commit 4380fbf, without the set/reset flop, had begun from empty, with the sessions that a stopped build of the set/reset flop alone at tt_fresh on the CI sample's 4 × 5 grid had left in it; stopped early in the refinement and started again from the cache with 8 workers and no core set. From that cache, merged libraries, `signoff run signoff/toage.toml`, `toage unseen` on `tests/cases/unseen_set_reset_points.csv` and `toage margin` with the pending list | a clean clone, 2026-12-21 |
| A | single points of the set/reset flop at tt_fresh at 20 ps of the pin and 40 ps of CLK on the working tree that became commit 459aa30: trials of RESETN's and SETN's recovery and removal at offsets of −40 to +40 ps, a search of each, and the preset and clear sessions of every group at 20 ps and 2.88 and 11.52 fF, beside the kit's tables; and `tests/cases/recovery_hand.sp` at the same point | scratch scripts, 2026-12-21, not kept |
| K24 | `.ci/run` on a clean clone of commit e8ab654, under `taskset -c 0,1` with an empty HOME, on an otherwise idle machine, which ended in SIGNOFF PASS after 30 min 36 s | a clean clone, 2026-12-21 |
| K23 | `.ci/run` on a clean clone of commit 1ec21b8, under `taskset -c 0,1` with an empty HOME, on an otherwise idle machine | a clean clone, 2026-12-21 |
| K22 | `.ci/run` on a clean clone of commit d4c1176, under `taskset -c 0,1` with an empty HOME, while run S10's library step and sign-off used the other six cores for its first seven minutes | a clean clone, 2026-12-21 |
| K21 | `.ci/run` on a clean clone of commit 7851972, under `taskset -c 0,1` with an empty HOME, while run S10's refinement used the other six cores | a clean clone, 2026-12-21 |
| K20 | `.ci/run` on a clean clone of commit e546f35, under `taskset -c 0,1` with an empty HOME, which stopped at a test that still expected the sample without the latch and the clock gate | a clean clone, 2026-12-21 |
| G | single trials of the clock gate's disable setup of ENA at 20 ps of ENA and 160 ps of CLK on run S10's netlists, with the bench's steps and with 0.5 ps in the measured window and 1 ps elsewhere, and a deck of our own at maximum steps of 0.5 ps that holds CLK low and ENA high for 0.33, 3, 10 or 30 ns before ENA falls, at commit d4c1176 | scratch folders, 2026-12-21 |
| T | `tests/test_latch.py` on the working tree that became commit e1f854b, and the hand-written deck `tests/cases/latch_hold.sp` at maximum steps of 2, 1, 0.5 and 0.25 ps and single trials of it at offsets from −10 to +10 ps | scratch folders, 2026-12-21 |
| S10 | `toage run` on `scenarios/sample.toml` with the latch and the clock gate added, at commit e1f854b, with 6 workers under `taskset -c 2-7` and the bench cache of run S9, which stopped in refinement where two jobs ran one clock-gate trial in one folder. From that cache, `toage lib` at commit 5442efb, which stopped at the latch's two tables that still miss, and with their rows, and at commit d4c1176 with the arcs rows of the clock gate, merged libraries, `signoff run signoff/toage.toml`, `toage unseen` on `tests/cases/unseen_latch_points.csv` and `tests/cases/unseen_clock_gate_points.csv`, and `toage margin` with the pending list | a clean clone, 2026-12-21 |
| K19 | `.ci/run` on a clean clone of commit 73eed03, under `taskset -c 0,1` with an empty HOME, while run S9's unseen points used the other six cores for its first seven minutes | a clean clone, 2026-12-21 |
| K16 | `.ci/run` on a clean clone of commit 8957d9a, under `taskset -c 0,1` with an empty HOME, while run S9 ran up to eight workers on all eight cores | a clean clone, 2026-12-21 |
| S9 | `make lib` on `scenarios/sample.toml` at commit a14a987, with 7 workers and the bench cache of run S8R, after stops at commits 809f69b and a5201b6 whose sessions the cache kept; then, with the two rows that no longer missed taken out of the pending list, `toage lib` and `make merge` from that cache, and `toage unseen` on both lists of the sample with the pending list | a clean clone, 2026-12-21 |
| C12 | `make lib`, `make unseen` and `make margin` with the pending list on `scenarios/ci.toml` at commit f21dfe0, with 1 worker and the bench cache of run S8R, whose libraries became the committed samples | a clean clone, 2026-12-21 |
| C11 | `make lib` and `make unseen` on `scenarios/ci.toml` with the SL twin added, at commit a5201b6, with 2 workers and the bench cache of run S8R | a clean clone, 2026-12-21 |
| S8R | `make lib` on `scenarios/sample.toml` at commit cca0df6, the code that run S8's libraries came from, with 6 workers and an empty bench cache, which runs S9, C11, C12 and P3 then shared. It searched the same 3,528 grid points at 3.15 trials a point and checked the same 9,270 refinement points, 8,821 of them decided, as run S8 | a clean clone, 2026-12-21 |
| C10 | `make lib` and `make unseen` on a copy of `scenarios/ci.toml` with `related_pin_slews_ps = [5, 40, 80, 160, 320]`, with the code of commit 9e3e644, whose search is that of commit cca0df6, with 2 workers and a shared bench cache, on the drawn point and on the whole list | a worktree, 2026-12-21 |
| C9 | the same as C10 on `scenarios/ci.toml` as it was, 4 × 4 | a worktree, 2026-12-21 |
| P3 | run P2's point on the netlist of `tests/cases/sl_shifts_10y.csv`: two searches from −5 and −15 ps with every trial's margin printed, with the plateau rule of the working tree that became commit 8fa292c, its band then 6 % of half the supply; the trials at −19.117, −9.117 and −1.117 ps on references 0.204 ps shorter and longer; and the two searches again at commit a5201b6 | scratch scripts, 2026-12-21, not kept |
| S8 | `toage run` on `scenarios/sample.toml` with the scan flop and the SL twin at commit 54b3843, with 6 workers under `taskset -c 2-7` and an empty bench cache of its own, which stopped at five tables that still missed after refinement. From that cache, `toage lib` at commit 8078c18 with their rows in the pending list, and with the code of commit 7f78d17 `make merge`, `toage ratios`, `toage margin` with the pending list, `toage unseen` with `tests/cases/unseen_sample_points.csv` and, for the scan flop, `tests/cases/unseen_scan_points.csv`, and `signoff run signoff/toage.toml` on its libraries and netlists | a clean clone, 2026-12-20 |
| K14 | `.ci/run` on a clean clone of commit 8f03733, under `taskset -c 0,1` with an empty HOME, with the other six cores mostly idle | a clean clone, 2026-12-20 |
| K12 | `.ci/run` on a clean clone of commit 03b7db1, under `taskset -c 0,1` with an empty HOME, while run S8 used the other six cores | a clean clone, 2026-12-20 |
| P2 | the SL twin's setup of a falling D on run C8's netlists at commit 5d8ab12: searches at a 9 ps D slew and CLK slews of 160 to 320 ps at both corners, trials every 2 ps of offset from −30 to +14 ps at a 5 ps D slew and a 320 ps CLK slew at tt_10y, and two searches there from −5 and −15 ps | scratch scripts, 2026-12-20, not kept |
| C8 | `make samples` on `scenarios/ci.toml` with the SL twin added, at commit add190d, with 2 workers under `taskset -c 0,1` and an empty bench cache, while run S8 used the other six cores; then `toage lib` from that cache at commit 5d8ab12, `toage margin` with the pending list and `make unseen` | the development checkout, 2026-12-20 |
| K10 | `.ci/run` on a clean clone of commit 32c9dd0, under `taskset -c 0,1` with an empty HOME, with the other six cores mostly idle | a clean clone, 2026-12-20 |
| L | `cost.plan` on `scenarios/sample.toml` in one process under `taskset`, on the netlists and shifts of run S7, twice at commit 6b91ef8 and twice at commit cba0a59, with the decks of the two compared, and cProfile on 49 clock-to-Q jobs of DFFHQNx1 at commit 6b91ef8 | scratch scripts, 2026-12-20, not kept |
| S7 | `make lib` on `scenarios/sample.toml` at commit 6b91ef8, with 4 workers under `taskset -c 4-7` and an empty bench cache of its own, then `toage lib` and `make merge` at commit cba0a59 from that cache, which printed each table's line, `toage ratios`, `toage margin` with the pending list, and, with its libraries and netlists copied into build/, `signoff run signoff/toage.toml` | a scratch folder, 2026-12-20 |
| K9 | `.ci/run` on a clean clone of commit 83796d9, under `taskset -c 0,1` with an empty HOME, with the other six cores mostly idle | a clean clone, 2026-12-20 |
| S6 | `make lib` on `scenarios/sample.toml` at commit 9e977b9, with 6 workers under `taskset -c 2-7` and an empty bench cache of its own, then `toage margin` and, with its libraries and netlists copied into build/, `signoff run signoff/toage.toml` | a clean clone, 2026-12-20 |
| C7 | `make lib SCENARIO=scenarios/ci.toml` at commit 9e977b9, with 2 workers under `taskset -c 0,1` and an empty bench cache of its own, while run S6 used the other six cores; the committed `liberty/` files were written again by `make samples` at commit 7cf0941 from its cached sessions, with the same numbers and a comment that names the breakpoints along each data ramp | the development checkout, 2026-12-20 |
| W | twenty trial decks of DFFHQNx1 at tt_fresh, rendered by commits 83858b2 and f425a3b: the four CI tables at D and CLK slews of 5 and 5, 40 and 40, 320 and 5, 5 and 320, and 320 and 320 ps, at an offset of 20 ps for setup and 0 ps for hold and a reference clock-to-Q of 45 ps, each run with its time points written out and counted by part of the trial | scratch folders, 2026-12-20 |
| S5 | `make lib` on `scenarios/sample.toml` at commit 83858b2, whose product code is that of run S4, with 6 workers under `taskset -c 2-7` and an empty bench cache of its own, then `toage margin` | a clean clone, 2026-12-20; its cache also took the trials of a probe of DFFHQNx1's margins at tt_fresh |
| C6 | `toage run scenarios/ci.toml` at commit 83858b2, with 2 workers under `taskset -c 0,1` and an empty bench cache of its own, while run S5 used the other six cores | a clean clone, 2026-12-20 |
| M | `make margin-trial` with 4 workers and the development checkout's bench cache, at commit 92d7b81 with the margin code of commit 8d235c7 not yet committed; the trial scenarios were then named sample_pbti50 to balanced_pbti100 and are now the duty30 and duty50 files of `scenarios/margin/` with the same contents. `toage margin` of commit da96066 read the libraries that it wrote again | the development checkout, 2026-12-20 |
| N | `make calibrate` at commit d05746e, with documents and `.ci/run` edited but not committed | the development checkout, 2026-12-20 |
| V | `threshold.measure` on the kit's R, L and SL netlists at 125 °C and 0.7 V at commit da96066, and `pytest -s tests/test_threshold.py -k sweep`, whose second reading of rvt is the shift calculator's sweep, on the test that commit d92ca99 holds | a scratch script, 2026-12-20, not kept |
| R | the product chain of `tests/test_shift_reference.py` on its reference case, with every device's gate source and the calculator's value printed, and the chain of `tests/test_duty_trend.py` at both duties, at commit da96066 | scratch scripts, 2026-12-20, not kept |
| K7 | `.ci/run` on a clean clone of commit ae7a36f, under `taskset -c 0,1` with an empty HOME, while run S4 used the other six cores | a clean clone, 2026-12-20 |
| S4 | `make lib` on `scenarios/sample.toml` at commit ae7a36f, with 6 workers under `taskset -c 2-7` and the development checkout's bench cache, then `toage margin` on it and, with its libraries and netlists copied into build/, `signoff run signoff/toage.toml` | the development checkout, 2026-12-20 |
| C5 | `make samples` at commit da0a250, whose benches all came from the cache of run M, then `signoff run signoff/ci.toml` and `make unseen` on the CI sample at commit da96066, which adds the samples that C5 wrote, `make unseen` with the edits of commit d06c447 not yet committed | the development checkout, 2026-12-20 |
| C3 | `make samples` at commit 032b58f, with 8 workers | a build folder of its own that shared the bench cache, 2026-12-20; the committed `liberty/` files were written again at commit 0033d1a from the same cached sessions, with the same numbers and a comment that also names the constraint trials' breakpoints |
| K3 | `.ci/run` on a clean clone of commit 3cf93b1, under `taskset -c 0,1` with an empty HOME | a clean clone, 2026-12-20 |
| K6 | `.ci/run` on a clean clone of commit 10c87ae, under `taskset -c 0,1` with an empty HOME, with the rest of the machine idle | a clean clone, 2026-12-20 |
| D | `pytest --durations=12` on a clean clone of commit 10c87ae with two workers under `taskset -c 2,3`, an empty HOME and its own cache | a clean clone, 2026-12-20 |
| S3 | `make lib` on `scenarios/sample.toml` at commit 032b58f, with 6 workers under `taskset -c 2-7`, then `signoff run signoff/toage.toml` | the development checkout, 2026-12-20 |
| U | `make lib` and `make unseen` on a copy of `scenarios/ci.toml` whose constraint grid is the 3 × 3 one, 5, 40 and 320 ps, at commit fab6729, whose trials bound the step outside the measured window by 10 ps alone | a build folder of its own, 2026-12-20 |
| P | 24 trial decks of the constraint bench drawn with seed 2 from a build folder, each run again with the step bound set to 10, 5, 2 and 1.4 ps, one core each while other runs used the rest | a scratch script, 2026-12-20, not kept |
| S | `make lib` on `scenarios/sample.toml` at commit 25485fa, with 8 workers, then `signoff run signoff/toage.toml` | the development checkout, 2026-12-20 |
| C | `make samples` (the CI sample, `scenarios/ci.toml`) at commit 4e83748, then `signoff run signoff/ci.toml` at commit 25485fa, which adds the samples that C wrote | the same checkout, 2026-12-20; the committed `liberty/` files were written again at commit 75bbc7f from the same cached sessions, with the same numbers and the step in the comment written as ps |
| B | `make cost COST_ARGS="--repeat 3"` on `scenarios/sample.toml` at commit ea6385f, with `TOAGE_WORKERS=2` under `taskset -c 0,1` | a build folder of its own, 2026-12-20 |
| B0 | the same as B at commit 25485fa, whose decks are those of ea6385f, an hour earlier | the same machine, 2026-12-20 |
| F | one-point sessions of the clock-to-Q deck on DFFHQNx1 at tt, with the netlist and the deck's options varied, up to eight at once on eight cores, and sessions of the cost benchmark alone and among others | scratch folders on 2026-12-20, not kept |
| K | `.ci/run` on a clean clone of commit 31ee810, under `taskset -c 0,1` with an empty HOME | a scratch folder, 2026-12-20 |
| T | trial sessions of the clock-to-Q deck on DFFHQNx1 at tt, full 7 × 7 grid, with the deck's time-step settings varied | scratch folders on 2026-12-19, not kept |
| Q | one stress session of DFFHQNx1 under the CI workload with a data toggle probability of 0.01 and seed 18, read over the drawn sequence alone and over the whole window | a scratch script on 2026-12-19, not kept |

Runs S and C share the bench cache, so the clock-to-Q and capacitance sessions of DFFHQNx1 ran once and served both.

## Verilog views

Run V1 wrote the sample's 14 views, seven cells at two corners, from run A6's libraries, and `toage views-check` found no fault in their 134 specify statements. Each corner's views hold the same statements with that corner's values.

| statement | timing groups | count at each corner |
|---|---|---|
| `(posedge CLK => (Q +: data))` | rising_edge of the four flops, the latch and the set/reset flop | 6 |
| edge-sensitive path to `1'b1` or `1'b0` | preset and clear of the set/reset flop | 3 plain and 12 with `if` |
| edge-sensitive path to `1'b0` with `if` | combinational_fall of the clock gate | 2 |
| `(D +=> Q)` | combinational of the latch | 1 |
| `ifnone (CLK +=> GCLK)` | combinational of the clock gate | 1 |
| `$setuphold` | setup and hold of every data input and of ENA and SE, rising and falling | 36 |
| `$hold` | hold of the SL twin, whose setup the library leaves out | 2 |
| `$recrem` | recovery and removal of RESETN and SETN | 4 |

`signoff run signoff/toage.toml` on run V1 ended in SIGNOFF PASS in 48 s on six cores. Its logic check passed all 28 items, the Liberty and the Verilog function of each cell at each corner, and its liberty check found for each of the seven cells that every Verilog delay and limit comes from the Liberty. It read the tt_fresh views at both corners (`plan:tool:verilog_per_corner`). The arcs check passed 410 of 410 items, and the kit median at tt_fresh stayed at 3.24 %.

In Icarus Verilog, clock-to-QN of DFFHQNx1 equals its specify value at both corners of the CI sample (run V1).

| corner | specify rise | Icarus rise | specify fall | Icarus fall | setup of a rising D | hold of a rising D |
|---|---|---|---|---|---|---|
| tt_fresh | 66.669 ps | 66.669 ps | 66.931 ps | 66.931 ps | 11.022 ps | −4.437 ps |
| tt_10y | 80.497 ps | 80.497 ps | 81.237 ps | 81.237 ps | 14.125 ps | −5.416 ps |

Icarus compiles the timing checks but does not run them, so a D edge inside the setup window raises no violation (`plan:tool:icarus_timing_checks`).

## Sign-off

Both configurations end in SIGNOFF PASS. On run S9's libraries, `signoff run signoff/toage.toml` passed all 174 arcs items, and the kit median at tt_fresh stayed at 3.88 %. On run S10's libraries, with the latch and the clock gate and the groups that the pending list leaves out, it passed all 280 arcs items, with a kit median of 3.68 % at tt_fresh, and the rows of the four flops' worst items stayed as below. The latch's and the clock gate's rows are in their own section. On run S12's libraries, with the set/reset flop too, it passed all 400 arcs items with a kit median of 3.24 % at tt_fresh, and that cell's rows are in its own section. The arcs check simulates each table again at one grid point and one point between grid points, and its bound is 5 % or 2 ps, whichever is larger.

| configuration | run | kit median at tt_fresh | cell | corner | worst arc item | table | ngspice | error |
|---|---|---|---|---|---|---|---|---|
| ci | K3 | 3.96 % | DFFHQNx1 | tt_fresh | QN fall transition, 30 ps and 1.08 fF | 22.86 ps | 23.21 ps | 0.35 ps (1.52 %) |
| ci | K3 | | DFFHQNx1 | tt_10y | QN rise transition, 10 ps and 23.04 fF | 240.4 ps | 242.2 ps | 1.8 ps (0.75 %) |
| ci | C5 | 3.96 % | DFFHQNx1 | tt_10y | QN rise transition, 10 ps and 23.04 fF | 242.68 ps | 244.35 ps | 1.67 ps (0.69 %) |
| toage | S3 | 3.97 % | DFFHQNx3 | tt_fresh | QN rise transition, 240 ps and 4.32 fF | 35.00 ps | 35.50 ps | 0.50 ps (1.40 %) |
| toage | S3 | | DFFHQNx3 | tt_10y | QN fall transition, 240 ps and 8.64 fF | 54.23 ps | 54.81 ps | 0.58 ps (1.05 %) |
| toage | S4 | 3.97 % | DFFHQNx3 | tt_10y | QN fall transition, 240 ps and 8.64 fF | 57.17 ps | 57.73 ps | 0.56 ps (0.97 %) |
| toage | S8 | 4.02 % | SDFHx1 | tt_fresh | QN fall delay, 240 ps and 4.32 fF | 112.3 ps | 113.4 ps | 1.08 ps (0.95 %) |
| toage | S8 | | SDFHx1 | tt_10y | QN fall transition, 120 ps and 2.16 fF | 36.49 ps | 36.86 to 36.92 ps | 0.42 ps (1.15 %) |
| toage | S8 | 2.24 % | DFFHQNx1 (SL) | tt_fresh | QN fall delay, 60 ps and 17.28 fF | 86.15 ps | 86.62 ps | 0.47 ps (0.55 %) |
| toage | S8 | | DFFHQNx1 (SL) | tt_10y | QN fall delay, 15 ps and 8.64 fF | 66.72 ps | 67.07 ps | 0.35 ps (0.52 %) |

The worst item is the one that uses the largest share of its bound. Where signoff simulates several side states of the scan flop, the range gives the states' values and the error is taken from the slowest. In run S8 the rows of DFFHQNx1 and DFFHQNx3 equal those of runs C5 and S4, the four cells' 170 arcs items all passed, and the kit median of the four cells together was 3.88 %. Its liberty check noted that the SL twin's library leaves out setup of D, whose tables still miss after refinement (below). Our aged tables lie 22.59 % from the kit's fresh ones at the median for SDFHx1 and 12.60 % for the SL twin, where signoff does not judge them. Runs C5 and S4 use the present sample workload, and their tt_fresh rows equal those of runs K3 and S3, whose fresh netlists are the same. In run K7, a CI run of commit ae7a36f, signoff passed too, with six planted faults caught. The rows of runs K3 and S3 equal those of the earlier runs C and S, since the clock-to-Q sessions did not change, and the DFFHQNx1 rows of run S3 equal those of run K3. The kit median is not judged at tt_10y, which sets `unlike_kit` (R7).

The arcs check also tries each setup and hold table at one grid point, where the cell must work at the table's value and be disturbed short of it. At tt_fresh, for instance, setup of a rising D reads 30.89 ps at a 160 ps D slew and a 5 ps CLK slew, and signoff found the cell working at 32.89 ps and disturbed at 20.89 ps. All eight such items of run K3 passed, all sixteen of run S3 and all sixteen of run S4. Signoff notes that it compares them only roughly, and the unseen-point gate below is our tighter check. Its reference check does not judge constraint tables, since characterisers define setup and hold differently, and it found ours 17 % from the kit's at the median at tt_fresh in run K3 and 19 % in run S3.

Pin capacitances of run S, against signoff's charge over the swing:

| cell | corner | pin | ours | signoff's range |
|---|---|---|---|---|
| DFFHQNx1 | tt_fresh | CLK | 0.4697 fF | 0.4684 to 0.4694 fF |
| DFFHQNx1 | tt_fresh | D | 0.5521 fF | 0.4687 to 0.5129 fF |
| DFFHQNx1 | tt_10y | CLK | 0.4622 fF | 0.4600 to 0.4605 fF |
| DFFHQNx1 | tt_10y | D | 0.5293 fF | 0.4555 to 0.4967 fF |

Our D value lies above signoff's range because we integrate each edge's charge until the next edge, and with CLK low the master latch switches behind D and draws charge after the ramp. The kit gives 0.5588 fF for D.

## Setup and hold

Run C3 wrote the CI sample's constraint tables of DFFHQNx1 on the 4 × 4 sub-grid of 5, 40, 160 and 320 ps. The constraint is the least signed offset of the data edge at which the flop captures the right value with clock-to-QN at most 10 % above a reference run's, with 0.72 fF on QN. The index_1 axis is the slew of D and index_2 the slew of CLK.

| check | table | fresh, over the grid | fresh at 40 ps and 40 ps | ten years there | largest fall with age, at D and CLK slews | largest rise with age |
|---|---|---|---|---|---|---|
| hold_rising | rise_constraint | −27.95 to 15.64 ps | −4.75 ps | −5.69 ps | −7.22 ps at 320 and 5 ps | +3.72 ps at 5 and 320 ps |
| hold_rising | fall_constraint | −8.57 to 55.59 ps | 15.69 ps | 14.42 ps | −16.46 ps at 320 and 40 ps | +9.93 ps at 5 and 320 ps |
| setup_rising | rise_constraint | −13.17 to 41.99 ps | 9.66 ps | 11.79 ps | −2.85 ps at 5 and 320 ps | +9.73 ps at 320 and 5 ps |
| setup_rising | fall_constraint | −47.36 to 42.46 ps | −0.74 ps | 0.87 ps | −8.17 ps at 5 and 320 ps | +19.42 ps at 320 and 5 ps |

24 of the 64 entries at tt_fresh are negative and 26 at tt_10y, so the signed offsets of R2 are needed. Ageing does not scale these tables alike. With a slow data edge and a fast clock, setup of a falling D grows by 19.42 ps while hold of a falling D falls by up to 16.46 ps, and at a fast data edge and a slow clock both move the other way. No single derate of the fresh library gives these tables.

Run C7 searched the same tables by their margins, at commit 9e977b9. A point took 5.33 trials on average, its share of the reference runs included, and at most 13. The tables' first points took 4 to 10 trials, the other points of the first row and the first point of each later row took up to 13, and the rest mostly 2 to 5. Against the samples that run C5 wrote and commit 83858b2 held, under the present workload, no value moved by more than 0.137 ps, hold of a falling D at tt_10y at 320 ps on both axes, from 47.259 to 47.122 ps.

## The scan flop's side states

Run S8 benched SDFHx1 in the side states of `toage/states.py`. Clock-to-QN took four sessions per slew row, D moving with SE low and SI at each level, and SI moving with SE high and D at each level. The states differ little. Over the 7 × 7 grid the slowest and the fastest state lay at most 0.136 ps apart in delay and 0.025 ps in transition, and 0.022 to 0.044 ps apart in delay at the median. `toage lib` printed which state was slowest at each point:

| corner | QN rising | QN falling |
|---|---|---|
| tt_fresh | SI moving with D high at 39 points, D moving with SI high at 7, with SI low at 3 | D moving with SI high at 28, with SI low at 15, SI moving with D high at 4, with D low at 2 |
| tt_10y | SI moving with D high at 39, D moving with SI high at 10 | D moving with SI high at 21, SI moving with D high at 14, D moving with SI low at 8, SI moving with D low at 6 |

The `when` groups of the constraints differ far more. At 40 ps on both pins at tt_fresh, in ps:

| pin | check | table | first group | second group | group without a when |
|---|---|---|---|---|---|
| D | setup_rising | fall_constraint | 11.44 with SI high | 7.51 with SI low | 11.44 |
| SE | setup_rising | fall_constraint | 39.50 with D high, SI low | 7.91 with D low, SI high | left out |
| SE | hold_rising | fall_constraint | −32.97 with D high, SI low | 9.31 with D low, SI high | 9.31 |
| SI | setup_rising | fall_constraint | 10.82 with D high | 5.15 with D low | 10.82 |

A group without a `when` takes the larger value of its states at each point, so it stands for the state with the stricter constraint. Ageing moves the states apart too. SE setup of a rising SE with D high and SI low fell from 26.96 to 25.83 ps at 20 ps on both pins, while with D low and SI high it grew from 16.00 to 18.28 ps.

Pin capacitances of run S8, against signoff's charge over the swing:

| corner | pin | ours | signoff's range |
|---|---|---|---|
| tt_fresh | D | 0.5301 fF | 0.4729 to 0.5112 fF |
| tt_fresh | SE | 1.048 fF | 0.7928 to 1.028 fF |
| tt_fresh | SI | 0.5653 fF | 0.3936 to 0.5349 fF |
| tt_10y | SE | 1.030 fF | 0.9578 to 1.020 fF |

Each value is the largest over the eight levels of the other three inputs. These four lie above signoff's range, as DFFHQNx1's D does. We integrate each edge's charge until the next edge, and the sign-off section gives what that adds for D of DFFHQNx1. We have not traced it for SE and SI, and `plan:check:capacitance_definition` stands in the pending list.

## The latch and the clock gate

Run S10 characterised DHLx2 and ICGx1 at tt_fresh and tt_10y in the sample, with the criteria of the README's Setup and hold section. Both cells' delay and transition tables and their capacitances passed signoff's arcs check, and their kit medians lie below the four flops'. The reference check judges the delay and transition tables of tt_fresh, and the arcs check simulates each table again at one grid point and one point between grid points within 5 % or 2 ps.

| cell | kit median at tt_fresh, entries | corner | worst arcs item | table | ngspice | error |
|---|---|---|---|---|---|---|
| DHLx2 | 3.18 %, 392 | tt_fresh | Q rise delay from D, 80 ps and 5.76 fF | 52.15 ps | 52.70 ps | 0.55 ps (1.04 %) |
| DHLx2 | | tt_10y | Q rise delay from D, 240 ps and 4.32 fF | 91.75 ps | 93.94 ps | 2.19 ps (2.33 %) |
| ICGx1 | 3.57 %, 392 | tt_fresh | GCLK fall delay when (!ENA * !SE), 60 ps and 2.16 fF | 30.42 ps | 30.76 ps | 0.34 ps (1.11 %) |
| ICGx1 | | tt_10y | GCLK rise transition, 5 ps and 5.76 fF | 61.36 ps | 61.90 to 61.91 ps | 0.55 ps (0.89 %) |

The kit median of all six cells was 3.68 % over 1,568 entries, and our constraint tables lay 16 % from the kit's at the median, which signoff does not judge. Each cell's median is the median of its own entries in signoff's `models/reference.tt_fresh.csv`, taken as signoff takes the whole, the error over the kit's value. Taken that way over all entries it gives signoff's 3.68 %. The worst item uses the largest share of its bound, and where signoff simulated the clock gate's states, the range gives their values and the error is taken from the slowest. The group of CLK to GCLK without a `when` took its fall from the prepared state ENA=0,SE=0 after ENA=0,SE=1 at all 49 points of both corners, and its rise mostly from ENA=1,SE=0, at 42 points at tt_fresh and 26 at tt_10y.

### Constraint searches

The table gives each table's grid search and refinement checks. The clock gate's group with a `when` and its group without one hold the same side state, so they share the grid search, and their checks, each a job of its own, took the same sessions from the cache. The figures are those of the group with a `when`. No clock-gate table took an added index value. A refinement check that two trials decide counts two trials.

| cell | corner | table | grid: trials a point, most, plateaus | refinement checks: points, trials a point, plateaus |
|---|---|---|---|---|
| DHLx2 | tt_fresh | D hold_falling rise | 4.92, 15, 0 | 98, 3.56, 0 |
| DHLx2 | tt_fresh | D hold_falling fall | 9.29, 15, 7 | 84, 9.14, 13 |
| DHLx2 | tt_fresh | D setup_falling rise | 4.04, 10, 0 | 104, 3.30, 0 |
| DHLx2 | tt_fresh | D setup_falling fall | 16.55, 24, 32 | 306, 7.64, 75 |
| DHLx2 | tt_10y | D hold_falling rise | 4.59, 14, 0 | 98, 3.35, 0 |
| DHLx2 | tt_10y | D hold_falling fall | 9.71, 16, 8 | 108, 10.59, 9 |
| DHLx2 | tt_10y | D setup_falling rise | 4.27, 14, 0 | 98, 3.78, 0 |
| DHLx2 | tt_10y | D setup_falling fall | 14.94, 24, 24 | 303, 7.95, 84 |
| ICGx1 | tt_fresh | ENA hold_rising rise, enable hold | 5.76, 17, 0 | 84, 2.07, 0 |
| ICGx1 | tt_fresh | ENA hold_rising fall, disable hold | 3.18, 17, 0 | 84, 2.07, 0 |
| ICGx1 | tt_fresh | ENA setup_rising rise, enable setup | 7.65, 23, 0 | 84, 6.76, 0 |
| ICGx1 | tt_fresh | ENA setup_rising fall, disable setup | 6.02, 19, 0 | 84, 2.07, 0 |
| ICGx1 | tt_fresh | SE hold_rising rise | 5.67, 15, 0 | 84, 2.07, 0 |
| ICGx1 | tt_fresh | SE hold_rising fall | 2.82, 9, 0 | 84, 2.07, 0 |
| ICGx1 | tt_fresh | SE setup_rising rise | 8.10, 21, 0 | 84, 6.64, 0 |
| ICGx1 | tt_fresh | SE setup_rising fall | 5.94, 17, 0 | 84, 2.07, 0 |
| ICGx1 | tt_10y | ENA hold_rising rise | 4.98, 12, 0 | 84, 2.07, 0 |
| ICGx1 | tt_10y | ENA hold_rising fall | 2.88, 10, 0 | 84, 2.07, 0 |
| ICGx1 | tt_10y | ENA setup_rising rise | 7.43, 19, 7 | 84, 4.95, 4 |
| ICGx1 | tt_10y | ENA setup_rising fall | 6.29, 14, 0 | 84, 2.07, 0 |
| ICGx1 | tt_10y | SE hold_rising rise | 5.12, 11, 0 | 84, 2.07, 0 |
| ICGx1 | tt_10y | SE hold_rising fall | 2.76, 10, 0 | 84, 2.07, 0 |
| ICGx1 | tt_10y | SE setup_rising rise | 7.18, 16, 7 | 84, 5.52, 6 |
| ICGx1 | tt_10y | SE setup_rising fall | 6.35, 14, 0 | 84, 2.07, 0 |

The latch's setup of a falling D holds most of the plateaus, 32 of its 49 grid points at tt_fresh. Where D falls while the latch closes, D-to-Q stays close to the transparent delay plus 10 % over several picoseconds of offset. Its hold of a falling D holds the others, at D slews of 160 and 320 ps, where the peak excursion changes slowly with the offset and the glitch margin stays within the plateau band over more than 2 ps. Those points take the edge where the excursion falls to 52.5 mV, as the README says. The run's sample, all six cells, held 144 plateaus among 4,704 grid points and 420 among 13,625 refinement checks, against 59 and 219 of the four flops in run S9.

### Tables left out

The latch's setup of a falling D still misses after refinement at both corners, so its group, setup of D, is left out of both libraries. At tt_fresh the worst midpoint missed by 1.61 ps between D slews of 280 and 320 ps at 5 ps of CLK, and at tt_10y by 1.62 ps between 160 and 180 ps at 5 ps, each just over its limit. Both axes took four added index values, and the table's 306 and 303 refinement checks took 2,338 and 2,410 sessions.

Signoff's arcs check found one clock-gate table that misses. At tt_10y it read the disable setup of ENA, the group without a `when`, at 20 ps of ENA and 160 ps of CLK, where the table gives 34.37 ps, and found the cell failing at 36.37 ps: GCLK pulsed. In run G our trials there fail at 34.0 ps and pass from 34.37 ps on, and so do they with a step of 0.5 ps in the measured window and 1 ps elsewhere. A deck of our own that holds CLK low and ENA high for a time before ENA falls gives a value between 34.0 and 34.5 ps after 0.33 ns, as our trials do, and between 35.3 and 35.6 ps after 10 ns, with a 0.5 ps step. The fresh clock gate's value there lies between 31 and 32 ps after 0.33, 3, 10 and 30 ns. Some node of the aged gate settles over nanoseconds, longer than the five expected output transitions that our trials allow after the preparing edge. Both ENA setup groups of tt_10y, which share that table, are left out of the library under the pending rows `plan:arcs:sample:tt_10y:ICGx1_ASAP7_75t_R:ENA_setup_rising_fall_constraint` and its twin with a `when`, and `plan:method:clock_gate_settling` holds the settling itself. We did not run the other clock-gate tables after a long idle.

### Unseen points of the latch and the clock gate

Run S10 judged the two lists with the pending list. Both passed. The points of the groups that the pending list leaves out were named and not judged: 20 of the latch's setup of D, ten at each corner, and 20 of the clock gate's ENA setup groups at tt_10y.

| list | values judged | constraint searches | worst error | share of the bound | where |
|---|---|---|---|---|---|
| latch | 100 | 20, 9.2 trials on average | +0.74 ps | 0.35 | hold of a falling D at 200 and 90 ps, tt_10y |
| clock gate | 220 | 140, 8.3 trials on average | +2.11 ps | 0.34 | SE hold_rising rise_constraint when !ENA at 250 and 250 ps, tt_10y |

Before the arcs rows, the clock gate's list gave 240 values and the same worst point. `toage margin` found no arc of either cell short: every one moves with age by more than twice the arcs check's tolerance at the median of its points.

### Hand-written latch hold

`tests/test_latch.py` compares the hold of a rising D at 20 ps of D and 40 ps of CLK at tt_fresh, 1.44 fF on Q, with a deck written without the bench's code, `tests/cases/latch_hold.sp`, which bisects in its `.control` block on its own measure of Q's peak. In run T our search gave 7.88 ps and the deck 7.86 ps. The deck's value moved by at most 0.009 ps with a maximum step of 2, 1, 0.5 or 0.25 ps. At that point Q rises to the full supply when D comes 0 ps after CLK falls, peaks at 0.37 V and comes back at +5 ps, at 0.095 V at +7.5 ps and at 0.061 V at +8 ps. The level past half the supply would call +5 ps a pass.

## The set/reset flop

Run S12 characterised DFFASRHQNx1 at tt_fresh and tt_10y in the sample, with RESETN pulsing in one cycle in fifty and SETN tied off during the stress session. Every delay, transition and constraint table that it builds joined both libraries, and none was left out.

`signoff run signoff/toage.toml` on run S12's libraries ended in SIGNOFF PASS with all 400 arcs items, 120 of them the set/reset flop's, and a kit median of 3.24 % over 3,234 entries at tt_fresh. The cell's own median, taken from `models/reference.tt_fresh.csv` as for the latch, is 3.00 % over its 1,666 entries, the 34 delay and transition tables of clock-to-QN and of every preset and clear group. The worst item is the share of its bound that it uses.

| corner | worst arcs item | table | ngspice | error |
|---|---|---|---|---|
| tt_fresh | QN fall delay from SETN when (!CLK * !D * RESETN), 15 ps and 4.32 fF | 53.27 ps | 54.03 ps | 0.76 ps (1.41 %), 0.28 of the bound |
| tt_10y | QN fall delay from SETN when (!CLK * !D * RESETN), 240 ps and 8.64 fF | 115.6 ps | 117.8 ps | 2.24 ps (1.90 %), 0.38 of the bound |

Signoff's arcs check did not simulate seven of the cell's groups at either corner, SETN's clear and preset with RESETN low and the plain group of SETN's preset, and noted that no allowed input sequence shows them. Those are the groups in which both asynchronous pins are active at once. The pending row `plan:tool:set_reset_both_active` holds them, and the cell's unseen points, which hold five points of each of those tables at both corners, stand in for the check.

### Single points

At 20 ps of the pin and 40 ps of CLK, tt_fresh, run A searched each check and ran each preset and clear group at 20 ps and two loads, beside the kit's tables. The hand-written deck `tests/cases/recovery_hand.sp` bisects RESETN's recovery by its own reference run and its own measure of QN's level, and gave −27.70 ps against our −27.74 ps. `tests/test_set_reset.py` runs that comparison.

| arc at 20 ps and 40 ps | ours | the kit's |
|---|---|---|
| RESETN recovery_rising | −27.74 ps | −29.44 ps |
| RESETN removal_rising | 34.87 ps | 36.93 ps |
| SETN recovery_rising | −18.62 ps | −18.48 ps |
| SETN removal_rising | 34.86 ps | 34.13 ps |

Both recoveries are negative, so the flop still captures D when RESETN is released up to 28 ps after the clock edge, or SETN up to 19 ps, and removal needs the release about 35 ps after it. In run A the preset and clear delays and transitions lay 1.3 to 4.2 % above the kit's, RESETN's preset with CLK high at 80.81 ps against 78.39 ps at 2.88 fF, and each group without a `when` took its values from the slowest of its states, as the kit's plain group equals its slowest `when` group.

### Constraint searches

The table gives each search's grid and refinement checks. A group with a `when` and the plain group share each search. No table was left out after refinement. The worst midpoint left was 0.99 of its limit, in RESETN's recovery at both corners and in SETN's at tt_10y.

| corner | table | grid: trials a point, most, plateaus | refinement checks: points, trials a point, plateaus |
|---|---|---|---|
| tt_fresh | D hold_rising fall | 5.84, 15, 8 | 84, 4.46, 10 |
| tt_fresh | D hold_rising rise | 3.55, 13, 0 | 84, 2.07, 0 |
| tt_fresh | D setup_rising fall | 3.73, 18, 0 | 102, 3.11, 0 |
| tt_fresh | D setup_rising rise | 4.41, 15, 0 | 84, 3.52, 0 |
| tt_fresh | RESETN recovery_rising | 6.06, 13, 7 | 106, 5.41, 19 |
| tt_fresh | RESETN removal_rising | 7.35, 17, 12 | 84, 5.06, 16 |
| tt_fresh | SETN recovery_rising | 9.20, 16, 5 | 124, 7.24, 7 |
| tt_fresh | SETN removal_rising | 6.45, 15, 0 | 84, 2.07, 0 |
| tt_10y | D hold_rising fall | 5.22, 15, 1 | 130, 4.72, 1 |
| tt_10y | D hold_rising rise | 3.24, 8, 0 | 84, 2.07, 0 |
| tt_10y | D setup_rising fall | 4.22, 12, 0 | 102, 3.82, 0 |
| tt_10y | D setup_rising rise | 5.45, 14, 0 | 84, 5.24, 0 |
| tt_10y | RESETN recovery_rising | 6.16, 14, 11 | 150, 6.65, 32 |
| tt_10y | RESETN removal_rising | 7.73, 14, 7 | 84, 2.76, 4 |
| tt_10y | SETN recovery_rising | 9.84, 14, 4 | 103, 8.15, 5 |
| tt_10y | SETN removal_rising | 6.73, 15, 0 | 84, 2.07, 0 |

The cell's searches held 32 plateau points of 392 grid points at tt_fresh and 23 at tt_10y, and 52 of 752 and 42 of 821 refinement checks. By the counts that `toage lib` printed, the whole sample of run S12, seven cells, held 199 plateaus among 5,488 grid points and 608 among 16,771 refinement checks. The cell's cost is in Cost of the constraint tables.

### Margin and unseen points

`toage margin` with the pending list found no arc of the cell short at tt_10y. The least margin, 1.169, belongs to RESETN's recovery, whose least point moves by −0.82 ps at 80 and 5 ps. SETN is never active in the stress session, so the PMOS it gates do not shift, but the NMOS it gates are stressed throughout, and each SETN arc still moves by more than twice its tolerance at the median.

Run S12 judged `tests/cases/unseen_set_reset_points.csv` with the pending list, 500 values at 250 points, and it passed. No group of the cell is left out, so every point was judged.

| values | worst error | share of the bound | where |
|---|---|---|---|
| 160 constraint values, 7.9 trials a search on average | +1.51 ps | 0.39 | RESETN recovery_rising at 290 and 300 ps, tt_10y |
| 340 delay and transition values | −1.38 ps | 0.22 | QN fall delay from SETN when (CLK * !RESETN) at 250 ps and 8 fF, tt_10y |
| of those, 140 of the seven groups that signoff did not simulate | −1.38 ps | 0.22 | the same point |

## Unseen points

`make unseen` simulated the 44 points of `tests/cases/unseen_points.csv` at both corners of the CI sample and compared 88 table values with the libraries of run K3, interpolated as OpenSTA does. The bound is 5 % or 2 ps, whichever is larger. The worst values:

| corner | arc | table | D slew | CLK slew | table | ngspice | error | share of the bound |
|---|---|---|---|---|---|---|---|---|
| tt_10y | D to CLK hold_rising | fall_constraint | 250 ps | 250 ps | 28.48 ps | 29.51 ps | −1.03 ps | 0.51 |
| tt_fresh | D to CLK hold_rising | fall_constraint | 250 ps | 250 ps | 37.45 ps | 38.43 ps | −0.98 ps | 0.49 |
| tt_10y | D to CLK hold_rising | fall_constraint | 12 ps | 25 ps | 17.16 ps | 16.50 ps | +0.67 ps | 0.33 |
| tt_fresh | D to CLK hold_rising | fall_constraint | 12 ps | 25 ps | 16.02 ps | 15.37 ps | +0.65 ps | 0.32 |
| tt_fresh | D to CLK setup_rising | rise_constraint | 12 ps | 25 ps | 7.51 ps | 7.00 ps | +0.51 ps | 0.25 |

On the present CI sample, in run C5, the worst value was again hold of a falling D at 250 ps and 250 ps, −0.98 ps or 0.49 of the bound at tt_fresh and −0.87 ps or 0.42 at tt_10y, where the aged table reads 40.09 ps against 40.96 ps in ngspice.

The delay and transition tables use the kit's 7 × 7 grid. Their worst value in run K3, cell_fall at 60 ps and 8 fF at tt_fresh, was off by −0.67 ps, 0.14 of the bound.

Run U repeated the gate with the architecture's 3 × 3 constraint grid of 5, 40 and 320 ps. Eight of the 88 values missed, the worst by 5.60 ps, 2.80 times the bound:

| corner | arc | table | D slew | CLK slew | table | ngspice | error | share of the bound |
|---|---|---|---|---|---|---|---|---|
| tt_10y | D to CLK setup_rising | fall_constraint | 20 ps | 150 ps | −22.98 ps | −28.58 ps | +5.60 ps | 2.80 |
| tt_fresh | D to CLK setup_rising | fall_constraint | 20 ps | 150 ps | −20.66 ps | −25.92 ps | +5.26 ps | 2.63 |
| tt_10y | D to CLK hold_rising | fall_constraint | 20 ps | 150 ps | 36.34 ps | 41.11 ps | −4.76 ps | 2.32 |
| tt_fresh | D to CLK hold_rising | fall_constraint | 20 ps | 150 ps | 32.51 ps | 36.45 ps | −3.93 ps | 1.97 |
| tt_fresh | D to CLK hold_rising | fall_constraint | 250 ps | 250 ps | 35.06 ps | 38.42 ps | −3.36 ps | 1.68 |

Setup and hold bend strongly with the clock slew between 40 and 320 ps, as the kit's own tables do, so a straight line across that interval misses the middle. The CI sample therefore takes 160 ps as a fourth index value on both axes. Run U's trials bounded the step outside the measured window by 10 ps alone, while K3's follow the clock-to-Q bench's step rule. The two runs' direct simulations of the unseen constraint points differ by at most 0.013 ps, far less than these misses.

Two constraint points of the list chose the CI sample's grid. Run U missed at D and CLK slews of (20, 150) and (250, 250) ps, so we added 160 ps as a fourth index value, and passing at those points shows only that the value mended what it was chosen for. The list now also holds four points of each constraint table that chose nothing, at (9, 290), (75, 200), (110, 75) and (290, 9) ps, and with the older points they cover every interval of both axes. Run K10 passed at all 120 values of the 60 points, with 5.6 trials a constraint search on average and at most 7:

| corner | arc | table | D slew | CLK slew | table | ngspice | error | share of the bound |
|---|---|---|---|---|---|---|---|---|
| tt_fresh | D to CLK hold_rising | fall_constraint | 110 ps | 75 ps | 17.47 ps | 19.08 ps | −1.61 ps | 0.80 |
| tt_fresh | D to CLK hold_rising | fall_constraint | 250 ps | 250 ps | 37.39 ps | 38.39 ps | −1.00 ps | 0.50 |
| tt_10y | D to CLK hold_rising | fall_constraint | 110 ps | 75 ps | 16.00 ps | 16.88 ps | −0.87 ps | 0.44 |
| tt_10y | D to CLK hold_rising | fall_constraint | 250 ps | 250 ps | 40.01 ps | 40.88 ps | −0.87 ps | 0.42 |
| tt_10y | D to CLK hold_rising | rise_constraint | 75 ps | 200 ps | 7.61 ps | 6.76 ps | +0.84 ps | 0.42 |

The worst value lies at a point that chose nothing, between D slews of 40 and 160 ps, where no point lay before.

A random off-grid draw on the CI sample at commit cca0df6, with seed 20261222 and 8 delay and 24 constraint points a corner, found one point beyond the bound: hold of a falling D at tt_fresh at 204.09 ps of D and 105.53 ps of CLK. Run C9 confirmed it, and run C10 gave the CLK axis a fifth index value of 80 ps, between 40 and 160 ps, where that table bends:

| run | CLK slews | corner | table | ngspice | error | share of the bound |
|---|---|---|---|---|---|---|
| C9 | 5, 40, 160, 320 ps | tt_fresh | 18.64 ps | 20.70 ps | −2.06 ps | 1.03 |
| C9 | 5, 40, 160, 320 ps | tt_10y | 13.74 ps | 14.77 ps | −1.03 ps | 0.51 |
| C10 | 5, 40, 80, 160, 320 ps | tt_fresh | 20.08 ps | 20.70 ps | −0.62 ps | 0.31 |
| C10 | 5, 40, 80, 160, 320 ps | tt_10y | 14.83 ps | 14.77 ps | +0.06 ps | 0.03 |

Until C10 passed, the table stood in the pending list as `plan:unseen:ci:tt_fresh:DFFHQNx1_ASAP7_75t_R:D_hold_rising_fall_constraint`, and `toage lib` left its group out of the CI library. The CI sample now takes 80 ps on the CLK axis alone, so its constraint tables are 4 × 5, and the point is in `tests/cases/unseen_points.csv`. In run C10 the whole list passed with the worst value at 0.58 of the bound, setup of a falling D at 110 and 75 ps at tt_10y. The extra column raised some values at (110, 75): that setup from 0.26 to 0.58 of the bound, and hold of a rising D at tt_10y from 0.06 to 0.50.

### Unseen points of the sample

The CI sample's list holds constraint points on the sample's grid, so run S8 judged the sample with `tests/cases/unseen_sample_points.csv`: four points of each delay and transition table, and five of each constraint table of D, none of them chosen by a grid or the method. The scan flop's other groups took `tests/cases/unseen_scan_points.csv`, four points each. Both lists passed:

| list | values judged | constraint searches | worst error | share of the bound | where |
|---|---|---|---|---|---|
| sample, four cells | 268 | 140, 7.6 trials on average | −0.53 ps | 0.27 | SDFHx1 hold of a falling D at 75 and 200 ps, tt_fresh |
| scan flop's groups | 116 | 116, 7.2 trials on average | +0.70 ps | 0.35 | SDFHx1 setup of a falling D when (!SE * !SI) at 75 and 200 ps, tt_fresh |

A point of D without a `when` on the scan flop is searched in both side states, and the larger value is the simulated one. The points of the five groups that refinement left out were not judged, and each run named them: 10 points of the SL twin's setup at each corner, and 12 of the scan flop's SE groups in all.

Run S9 judged both lists again with the plateau rule. The sample's list gave 268 values from 140 constraint searches at 8.4 trials each, and its worst was the same point as before, −0.53 ps or 0.27 of the bound. The scan flop's list gave 124 values, eight more, since the two SE groups that now pass refinement are written, and its worst was SI's hold of a falling SI at 290 and 9 ps at tt_fresh, +0.82 ps or 0.41 of the bound. The points of the three tables that still miss were named and not judged. Both reports printed the label a14a987-dirty, because the clone's pending list had been edited to the rows of commit 50a6109.

### The SL twin in the CI sample

Run C8 built the CI sample with the SL twin beside DFFHQNx1, on the same 4 × 4 constraint grid. Its benches took 356 s and its aged tables 182 s on two workers, and `make unseen` 213 s, so CI would have grown by about eight minutes. The unseen-point gate missed, on the twin alone:

| corner | arc | table | D slew | CLK slew | table | ngspice | error | share of the bound |
|---|---|---|---|---|---|---|---|---|
| tt_10y | D to CLK setup_rising | fall_constraint | 9 ps | 290 ps | −8.84 ps | −19.97 ps | +11.13 ps | 5.56 |
| tt_fresh | D to CLK setup_rising | fall_constraint | 75 ps | 200 ps | −0.58 ps | −3.53 ps | +2.95 ps | 1.47 |

The miss is not the grid's. Run P2 ran the twin's aged setup of a falling D at a 5 ps D slew and a 320 ps CLK slew at every 2 ps of offset. The trials pass from −20 to −12 ps, fail at −10 and −8 ps, and pass again from −6 ps on, with margins within 0.013 V of the half supply from −20 to −4 ps. With a CLK slew this slow, clock-to-QN hardly depends on when D arrives in that range, and it sits close to the reference plus 10 %. The 10 % criterion then has two crossings. A search from −5 ps ends at −6.11 ps, as the table's did, and one from −15 ps at −21.12 ps. The unseen point's search started from the table's interpolation of −8.84 ps and found the lower crossing. A finer grid would not mend this, and the twin left the CI sample. The plateau rule below now gives that point one value from either start.

Run C11 built the CI sample with the twin again, on the 4 × 5 grid and with the plateau rule. 26 of its 320 grid points were plateaus, and a point took 6.35 trials on average. The point of run C8 now passes, but the gate missed elsewhere on the twin's setup of a falling D:

| corner | D slew | CLK slew | table | ngspice | error | share of the bound |
|---|---|---|---|---|---|---|
| tt_10y | 75 ps | 200 ps | −6.06 ps | −9.71 ps | +3.65 ps | 1.83 |
| tt_fresh | 75 ps | 200 ps | 1.07 ps | −1.89 ps | +2.96 ps | 1.48 |
| tt_10y | 9 ps | 290 ps | −2.16 ps | −0.74 ps | −1.42 ps | 0.71 |

The four grid points around (75, 200) mix two crossings with two plateau edges. At tt_10y they are −11.20 and −0.13 ps at a 160 ps CLK slew and D slews of 40 and 160 ps, and edges of 2.23 and −6.56 ps at 320 ps. The twin therefore stays out of the CI sample, and `plan:ci:sl_twin` lists it. DFFHQNx1's values passed beside it, the worst at 0.58 of the bound.

In run C8 five of the twin's eight arcs also moved by less than twice the arcs check's tolerance with age: both QN transitions, at all 49 points, with margins of 0.715 and 0.845, and three of its four constraint tables, with margins of 0.482 to 0.550. The SL devices have more overdrive, so the same threshold shifts slow them less. At 20 ps and 46.08 fF its cell_fall grew from 155.06 to 173.02 ps, by 11.6 %, where that of DFFHQNx1 grew from 220.25 to 260.20 ps, by 18.1 %.

## Plateaus

Run P3 ran run P2's point again with the plateau rule: the SL twin's ten-year setup of a falling D at a 5 ps D slew and a 320 ps CLK slew, on the netlist of `tests/cases/sl_shifts_10y.csv`. Its trials' margins are in `tests/cases/p2_margins.csv`, and these are some of them:

| offset | −21.50 ps | −21.13 ps | −19.12 ps | −15.12 ps | −11.12 ps | −9.12 ps | −7.12 ps | −5.12 ps | −1.12 ps | 0.88 ps | 2.88 ps |
|---|---|---|---|---|---|---|---|---|---|---|---|
| margin | −6.71 mV | −0.10 mV | 12.92 mV | 6.92 mV | −0.29 mV | −1.43 mV | −0.88 mV | 1.06 mV | 10.61 mV | 18.48 mV | 28.33 mV |

The margins stay within 13 mV of zero from −21 to −1 ps, with a hump of 12.9 mV at −19.1 ps and a failing island around −9 ps. Run P3 also ran three of these trials on references 0.204 ps shorter and longer:

| offset | reference 59.540 ps | 59.744 ps | 59.948 ps |
|---|---|---|---|
| −19.117 ps | 2.64 mV | 12.93 mV | 22.99 mV |
| −9.117 ps | −11.76 mV | −1.45 mV | 8.78 mV |
| −1.117 ps | 0.43 mV | 10.60 mV | 21.15 mV |

The spread of the shared reference over data slews thus moves every margin of the plateau by about 10 mV, which lifts the hump to 23 mV or sinks the whole plateau below zero. These figures set the rule's constants. The plateau band, 5 % of half the supply or 17.5 mV, holds the plateau with its hump on the point's own reference. The band within which a search looks for a plateau on the shared reference is 3 % of half the supply wider, for the 10 mV of the shared reference's spread. Without the wider band, a search that ends at the plateau's foot can see the hump's trial beyond the band and take the crossing there for a smooth one. With both bands at 4 % of half the supply, the synthetic P2 margins of `tests/test_constraint.py` on a shared reference 0.2 ps longer did so from a start of −30 ps.

With the rule, the two searches of run P2 end within 0.01 ps of each other:

| search | before, run P2 | with the plateau rule |
|---|---|---|
| from −5 ps | −6.11 ps | 0.673 ps, 13 sessions |
| from −15 ps | −21.12 ps | 0.665 ps, 24 sessions |

`tests/test_constraint.py::test_the_aged_sl_twins_setup_is_one_value_from_any_start` runs these two searches and now passes as an ordinary test. The edge is 6.8 ps above the crossing that the table of run S8 held there. The margins above the plateau rise by only 4 to 5 mV a picosecond, so the edge lies 0.2 ps further for each millivolt of band.

Run S9 searched the sample with the rule. 59 of its 3,528 grid points and 219 of its 9,738 refinement checks are plateaus, all in fall_constraint tables:

| cell | check of a falling D | corner | plateau grid points | plateau refinement checks |
|---|---|---|---|---|
| DFFHQNx1 | hold | tt_fresh | 5 of 98 | 11 of 203 |
| DFFHQNx1 | hold | tt_10y | 1 of 98 | 1 of 214 |
| DFFHQNx1 (SL) | hold | tt_fresh | 11 of 98 | 14 of 168 |
| DFFHQNx1 (SL) | hold | tt_10y | 9 of 98 | 13 of 186 |
| DFFHQNx1 (SL) | setup | tt_fresh | 11 of 98 | 80 of 294 |
| DFFHQNx1 (SL) | setup | tt_10y | 6 of 98 | 75 of 352 |
| SDFHx1, D, SE and SI | hold | tt_fresh | 11 of 588 | 19 of 1,714 |
| SDFHx1, D, SE and SI | hold | tt_10y | 5 of 588 | 6 of 1,901 |

DFFHQNx3 has none, and neither has any setup of DFFHQNx1 or the scan flop. The counts of each cell and check take both edges of the data together. The hold plateaus of the grids lie at D slews of 320 ps (35) and 160 ps (7), and the setup plateaus at CLK slews of 320 ps (13) and 160 ps (4). There the margin rises by less than about 17.5 mV a picosecond, so it stays within the band over more than 2 ps even where it crosses zero once.

Against run S8R, whose values are run S8's, 59 grid values moved by more than 0.2 ps, and all 59 are plateaus. Each moved up, by 1.01 to 21.56 ps with a median of 1.47 ps. The largest moves are the SL twin's ten-year setup of a falling D at a 320 ps CLK slew: at D slews of 20 and 40 ps from −19.26 and −17.04 ps to 2.30 and 2.23 ps, where run S8 had found the crossing at the plateau's foot. Of the 8,980 refinement points that both runs checked, 174 moved by more than 0.2 ps. 139 are plateaus and moved up by 0.87 to 21.71 ps. The other 35 were decided by their two band trials in run S8 and searched in full in run S9, because the upper trial passed within the wider band, and they moved by −0.20 to −0.33 ps, from the crossing interpolated between the band's ends to the searched one.

The rule costs sessions where a search sees margins within the wider band over more than 2 ps. Applied to run S8R's grid trials, it finds that at 269 of the 3,528 grid points. The 3,469 grid points that did not move took 12,872 sessions against 10,887 in run S8R, and the grids as a whole 3.89 sessions a point against 3.15. The refinement checked 9,738 points at 4.37 sessions a point, against 9,270 at 2.78, and decided 7,490 of them by two trials, against 8,821. The synthetic tests show that a margin which leaves the band within 2 ps costs no session more than before.

## The guard band and the settled start

Every trial now passes only where its margin exceeds the guard band of 17.5 mV, and each point's value is the exit from the band for good (G6, H1, H2). Every trial runs from two starts, the arc's settled state and a short idle of 0.33 ns after the preparation, and passes only where both pass. The start that run I found larger for the check runs first, and the other runs only where the first passes.

### The idle study

Run I held the preparing levels for 0.33 to 30 ns before one trial at a fixed offset near each point's value, at 20 ps of data and 40 ps of clock on the aged netlists, and at the G7 point. No idle met the design's test, a margin that moves by less than the change that halving the time step makes, except RESETN's recovery at 0.33 ns. The values still drift by tenths of a picosecond between 30 ns and 1 µs, so the settling run holds 10 µs, beyond which no value of the study moved by more than 0.11 ps.

| cell | check and table | value at 0.33 ns, ps | value at 30 ns, ps | larger after the short idle |
|---|---|---|---|---|
| DFFHQNx1 | D hold, rise | −1.67 | −2.57 | yes |
| DFFHQNx1 | D hold, fall | 21.04 | 20.35 | yes |
| DFFHQNx1 | D setup, rise | 7.96 | 8.67 | no |
| DFFHQNx1 | D setup, fall | −5.95 | −5.72 | no |
| SDFHx1 | D hold, fall | 12.33 | 10.16 | yes |
| SDFHx1 | D setup, fall | 3.03 | 4.35 | no |
| DFFHQNx1 SL | D setup, fall | −2.49 | −2.61 | yes |
| DHLx2 | hold_falling, rise | 8.72 | 8.38 | yes |
| DHLx2 | setup_falling, fall | 20.35 | 20.65 | no |
| ICGx1 | ENA disable hold | −26.77 | −27.99 | yes |
| ICGx1 | ENA enable setup | 57.71 | 58.01 | no |
| ICGx1 | ENA disable setup at G7's point | 34.48 | 35.89 | no |
| DFFASRHQNx1 | RESETN removal | 41.27 | 41.13 | yes |
| DFFASRHQNx1 | SETN recovery | −22.29 | −22.04 | no |

At G7's point the value rose further to 36.56 ps after 1 to 10 µs, above the 36.37 ps at which signoff's arcs check found the gate failing. The fresh set/reset flop's recovery of RESETN read −27.78 ps after 30 ns and −30.27 ps after 10 µs, and its hand-written deck, with a short idle, −27.70 ps, so both starts are needed at setup-like checks too.

At G7's point at an offset of 36.0 ps, the least of five runs gave these costs.

| session | time points | core-seconds |
|---|---|---|
| trial from the settled state | 1,304 | 0.341 |
| trial with five expected transitions after the preparation, as before | 1,457 | 0.373 |
| trial after 30 ns of idle in one deck | 4,448 | 0.993 |
| settling run of 10 µs | 425 | 0.165 |

### The CI sample

| run | method | trials a point | points on their own reference | entries moved by more than 0.2 ps against the committed samples | largest move | core-seconds |
|---|---|---|---|---|---|---|
| C13 | the guard band | 5.64 | 21 of 160 | 39 at tt_fresh, 43 at tt_10y | 1.11 ps, D hold fall at 320 and 160 ps | 261 |
| C14 | the guard band and both starts | 9.16 | 23 of 160 | 46 at tt_fresh, 52 at tt_10y | 3.21 ps, D setup rise at 320 and 320 ps at tt_10y | 514 |

The committed samples before C13 came from the first plateau rule. In run C13 the unseen-point gate's worst point was 1.18 ps, 0.59 of the bound. The second start runs at most passing trials near a crossing, because there both starts' margins lie within the detection band, and so it raised the trials a point from 5.64 to 9.16.

### The sample

Run A4 stopped after 110 of its 112 grid searches at a short-idle hold trial of SDFHx1, the D hold of a rising D with SE low and SI high at 5 ps of D, 320 ps of CLK and an offset of 5.11 ps. ngspice halted it with a time step too small at 1.049 ns, inside the measured clock ramp, which ends at 1.084 ns, after the breakpoint window had ended at the judging time. The window now runs to the end of the clock ramp. That moved no entry of the CI sample by more than 0.016 ps (run C15 against run C14).

Run A5 rebuilt the sample with the guard band, both starts and that window from an empty cache in 112 minutes on eight workers. Run A6 took the same sessions from its cache with the refinement's band test below, and ran none. `signoff run signoff/toage.toml` on run A6's libraries ended in SIGNOFF PASS with all 410 arcs items and a kit median of 3.24 % at tt_fresh. Each sample point file passed the unseen-point gate on the libraries of both runs, without the points of the groups that the pending list leaves out.

| run | grid points | trials a grid point | refinement checks | trials a check | decided without a full search | points on their own reference | core-seconds |
|---|---|---|---|---|---|---|---|
| A3, before the change | 5,488 | 4.65 | 11,796 that ran | 3.47 | 9,410 | 199 plateaus | 71,737 |
| A5 | 5,488 | 7.50, at most 50 | 10,935 | 6.33 | 7,784 | 1,115 grid points and 2,646 checks | 52,053 |
| A6 | 5,488 | 7.50 | 10,867 | 6.24 | 7,760 | 1,115 grid points and 2,578 checks | none ran |

The two runs' core-seconds do not compare as the method's cost. The delay and transition sessions, whose decks the change did not touch, took 3,913 core-seconds in run A5 against run A3's 7,138, so this machine ran them about 1.8 times as fast. Run A3's libraries were not kept, so no entry of the sample is compared with the rebuild before the change.

Five of the seven groups that the first rule left out are now in the libraries. The SL twin's setup of a falling D is still left out at both corners, and its rows in `signoff/pending` give the misses. At ten years its value steps by 13 ps within 5 ps of CLK slew, from −16.73 ps at 265 ps of CLK to −3.54 ps at 270 ps at 20 ps of D, so no added index value can close it.

| group | corner | before, runs S9 and S10 | after, run A6 |
|---|---|---|---|
| DHLx2 setup of D | tt_fresh | left out, 1.61 ps miss at the midpoint of 280 and 320 ps of D at 5 ps of CLK | written, worst midpoint 1.18 ps, on its band's end |
| DHLx2 setup of D | tt_10y | left out, 1.62 ps miss at the midpoint of 160 and 180 ps of D at 5 ps of CLK | written, worst midpoint 1.96 ps, within its limit |
| DFFHQNx1 SL setup of D | tt_fresh | left out, 1.58 ps miss at the midpoint of 120 and 160 ps of CLK at 5 ps of D | left out, 1.45 ps miss at the same midpoint |
| DFFHQNx1 SL setup of D | tt_10y | left out, 7.24 ps miss at the midpoint of 250 and 260 ps of CLK at 10 ps of D | left out, 6.64 ps miss at the midpoint of 260 and 270 ps of CLK at 20 ps of D |
| SDFHx1 SE setup, rise | tt_10y | left out, 1.25 ps miss at the midpoint of 240 and 320 ps of CLK at 240 ps of SE | written, worst midpoint 0.92 of its limit |
| ICGx1 ENA setup, fall, with and without `when` !SE | tt_10y | written, 34.37 ps at 20 ps of ENA and 160 ps of CLK, where signoff's arcs check failed the cell | written, 36.51 ps at that point, passed by signoff's arcs check |

In run A5 the latch's table at tt_fresh still stood out, by 1.18 ps at the midpoint of 7.8125 and 8.125 ps of CLK at 160 ps of D. Its value there, 47.2415 ps, came from a decision by two trials that took the upper trial's offset, which is the end of the band of 2.5 %. The miss as a share of its limit then read 1.0000000000000038, so the refinement had added four index values between 7.5 and 8.75 ps for nothing and left the table out. A midpoint now misses only where its value lies outside the band, which is the decision's own test (`test_a_midpoint_on_its_bands_end_does_not_miss` in `tests/test_refine.py`). Run A6's libraries differ from run A5's only by that table's group.

| point file | cells | worst error, run A5 | worst error, run A6 |
|---|---|---|---|
| `unseen_sample_points.csv` | the four flops | −0.53 ps, 0.27 of the bound | −0.53 ps, 0.27 |
| `unseen_scan_points.csv` | SDFHx1 | −0.60 ps, 0.30 | −0.60 ps, 0.30 |
| `unseen_latch_points.csv` | DHLx2 | +0.98 ps, 0.34 | +0.98 ps, 0.34, with the 10 points at tt_fresh that run A5 left out |
| `unseen_clock_gate_points.csv` | ICGx1 | +2.11 ps, 0.34 | +2.11 ps, 0.34 |
| `unseen_set_reset_points.csv` | DFFASRHQNx1 | +0.81 ps, 0.38 | +0.81 ps, 0.38 |

### The latch and the clock gate on the CI grid

Run L1 built the latch and the clock gate on the CI sample's 4 × 5 grid with the present method, and run U1 judged them. Both pass the unseen-point gate on that grid, the latch at 1.18 ps, 0.59 of the bound, and the clock gate at 1.36 ps, 0.60. At the point that signoff's arcs check drew on a 4 × 5 build of the latch before the guard band, its ten-year setup of a falling D at 93.58 ps of D and 259.12 ps of CLK, the table gives 41.00 ps against 38.42 ps in ngspice, 2.58 ps or 1.29 of the bound, where it gave 39.14 ps against 36.87 ps before. The grid's values fall from 61.67 to 43.11 ps along CLK at 160 ps of D and from 89.44 to 56.04 ps at 320 ps, and the 4 × 5 grid does not follow that bend. The clock gate's tables took 2,705 core-seconds and its 120 unseen points 832 s on two workers, about 36 minutes more for CI's two cores. Neither joins the CI sample, and `plan:ci:latch` and `plan:ci:clock_gate` say why.

## Refinement of the sample's constraint tables

Run S3 wrote the kit's 7 × 7 constraint tables of both cells at both corners and refined them by the midpoint rule of R5. Every fall_constraint table, eight of the sixteen, took one added CLK slew of 240 ps, where setup and hold of a falling D bend most. No other index value was added, and no table still misses.

| step of run S3 | time on 6 workers |
|---|---|
| the 16 tables of 49 points, with the clock-to-Q and capacitance sessions | 2,071 s |
| refinement, 3 rounds of midpoints | 3,455 s |

The two steps searched 2,240 points at 11.2 trials a point on average and at most 15. Each midpoint starts from the table's own interpolation there, so most straddled at once.

Run S4 refined the present sample's tables in the same way. Every fall_constraint table again took a CLK slew of 240 ps, no other index value was added, and no table still misses. Its benches took 1,548 s on 6 workers, with the fresh sessions from the cache, and its refinement 1,947 s, over 2,240 points at 11.2 trials a point on average and at most 15.

Run S7 added the same index values with the search by margins. `toage lib` now prints each table's worst midpoint left on each axis, and `constraint_tables.csv` holds it. The worst on index_1 is 0.978 ps, 0.978 of its limit, in setup of a falling D at tt_10y, between D slews of 160 and 320 ps at a 40 ps CLK slew, in DFFHQNx1 and DFFHQNx3 alike. The worst on index_2 is 0.884 ps, 0.884 of its limit, in hold of a falling D of DFFHQNx3 at tt_fresh, between CLK slews of 80 and 160 ps at a 320 ps D slew. Its least margin of ageing was 1.047, hold of a rising D of DFFHQNx3 at tt_10y, with no arc short, and `signoff run signoff/toage.toml` passed on its libraries.

Run S6 refined the present sample's tables with checks by decision. Of its 1,498 midpoint checks, 1,442 were decided within their limit by the two trials at the ends of their band, and 56 showed a miss and were searched in full. Every fall_constraint table again took a CLK slew of 240 ps, no other index value was added, and no table still misses, as in runs S4 and S5. The refinement took 236 s on 6 workers, against 2,028 s in run S5.

| step on 6 workers | run S5 | run S6 |
|---|---|---|
| fresh tables, with the clock-to-Q and capacitance sessions | 1,218 s, the aged tables included | 161 s |
| aged tables, from the fresh ones | | 149 s |
| refinement | 2,028 s | 236 s |
| `make lib` whole, stress included | 55 min 49 s | 11 min 26 s |

Run S8 refined the 96 constraint tables of the four cells at both corners, 72 of them the scan flop's. Its grids searched 3,528 points at 3.15 trials a point on average and at most 18, and its refinement checked 9,270 points, 8,821 of them decided by two trials, at 2.78 trials a point. On 6 workers the fresh tables with the clock-to-Q and capacitance sessions took 899 s, the aged tables 672 s and the refinement 2,202 s. A scan-flop group without a `when` checks each midpoint in both its states, on top of the checks of the two `when` groups that hold the same states. The tables of DFFHQNx1 and DFFHQNx3 took the same index values as in run S7. Of the scan flop's 66 written tables, 14 added a CLK slew of 240 ps, 8 a D slew of 240 ps and a CLK slew of 240 ps, and one D slews of 120 and 240 ps. Five tables still missed after their two added values on an axis:

| corner | cell | table | miss | between | at |
|---|---|---|---|---|---|
| tt_fresh | SDFHx1 | SE setup_rising rise_constraint, no `when` | 1.30 ps | CLK slews 160 and 240 ps | 80 ps of SE |
| tt_10y | SDFHx1 | SE setup_rising rise_constraint, no `when` | 1.95 ps | CLK slews 160 and 240 ps | 160 ps of SE |
| tt_10y | SDFHx1 | SE hold_rising rise_constraint, no `when` | 1.17 ps | SE slews 40 and 80 ps | 20 ps of CLK |
| tt_fresh | DFFHQNx1 (SL) | D setup_rising fall_constraint | 3.74 ps | CLK slews 240 and 320 ps | 80 ps of D |
| tt_10y | DFFHQNx1 (SL) | D setup_rising fall_constraint | 7.55 ps | CLK slews 280 and 320 ps | 5 ps of D |

Their groups are left out of the libraries, each stands in the pending list, and the margin and unseen-point reports name them. The scan flop's three lie in groups without a `when`, where the larger of two states changes from one state to the other between index values, so the table bends at the change. The SL twin's lie where its setup criterion has two crossings (run P2).

Run S9 refined the same 96 tables with the plateau rule and a cap of four added index values an axis. Two of the scan flop's three tables now meet the limit and join the libraries with their groups, and three tables still miss:

| corner | cell | table | added D or SE slews | added CLK slews | refinement checks, decided | sessions | worst midpoint left |
|---|---|---|---|---|---|---|---|
| tt_fresh | SDFHx1 | SE setup_rising rise_constraint, no `when` | 60 ps | 100, 120, 200, 240 ps | 194, 121 | 1,472 | 0.92 of the limit |
| tt_10y | SDFHx1 | SE hold_rising rise_constraint, no `when` | 60, 120, 240 ps | 240 ps | 181, 143 | 1,065 | 0.73 of the limit |
| tt_10y | SDFHx1 | SE setup_rising rise_constraint, no `when` | | | 193, 111 | 1,765 | 1.25 ps between CLK slews of 240 and 320 ps at 240 ps of SE |
| tt_fresh | DFFHQNx1 (SL) | D setup_rising fall_constraint | | | 210, 72 | 1,927 | 1.58 ps between CLK slews of 120 and 160 ps at 5 ps of D |
| tt_10y | DFFHQNx1 (SL) | D setup_rising fall_constraint | | | 268, 101 | 2,695 | 7.24 ps between CLK slews of 250 and 260 ps at 10 ps of D, and 4.85 ps between D slews of 77.5 and 80 ps at 320 ps |

The sessions are those of the table's refinement checks, its grid's left out. The SL twin's setup tables now hold plateau edges beside crossings. Where a point's margin rises just fast enough to leave the band within 2 ps, its value is the crossing, and its neighbour's, just too slow, is an edge up to a picosecond or two above it, so the table steps there and an added midpoint meets the step again. Refinement of the last axis of the ten-year table went down to intervals of 2.5 ps. The three tables stay out of the libraries and in the pending list with these figures.


## Cost of the constraint tables

Runs C6 and S5 searched the constraint tables with the bisection of commit 83858b2, and runs C7 and S6 with the search by margins, the shared reference runs, the aged tables' starts and the shorter trials of commit 9e977b9. Each ran on an empty bench cache. A point's trials are all its sessions, with the reference runs counted at the point that first needs them, and its core-seconds are those of its sessions, each on one core.

| figure | CI sample, run C6 | CI sample, run C7 | sample, run S5 | sample, run S6 |
|---|---|---|---|---|
| grid points | 128 | 128 | 784 | 784 |
| trials a grid point, on average | 12.48 | 5.33 | 11.58 | 3.27 |
| trials a grid point, most | 15 | 13 | 15 | 10 |
| trials a grid point after a table's first, most | 15 | 13 | 15 | 9 |
| time points a trial | 1,233 | 627 | 1,063 | 596 |
| core-seconds a grid point | 10.73 | 2.20 | 8.01 | 1.53 |
| refinement checks | | | 1,456 at 11.00 trials and 8.26 core-seconds | 1,498 at 2.13 trials and 0.92 core-seconds |
| largest move of a table value against run C6's or S5's | | 0.137 ps | | 0.133 ps |

Run S7 printed the most time points of one trial of each table: 775 to 845 in the setup tables and 1,234 to 1,330 in the hold tables. Run K10 printed 777 to 835 and 1,235 to 1,288 for the CI sample's tables. Run S5's time points are those of DFFHQNx3 alone, and so are run S6's in this table, since S5's cache also took the trials of a probe of DFFHQNx1. Run C6's and S5's core-seconds are the times of each table's job, which runs its sessions one after another. Run S5's product code is that of run S4, and its least margin, 1.048 on hold of a rising D of DFFHQNx3 at tt_10y, is run S4's, so its tables stand for run S4's, which are no longer on the machine. The largest moves were both hold of a falling D of DFFHQNx1 at tt_10y with a 320 ps D slew: 47.259 to 47.122 ps at a 320 ps CLK slew in the CI sample, and 33.891 to 33.758 ps at 240 ps in the sample.

The goal of at most 5 trials a point on average is met on the sample's 7 × 7 grids and missed on the CI sample's 4 × 4 sub-grid, whose slews lie two or three octaves apart. There the start of each point along the first row and of each row's first point is extrapolated from too few or too distant points and lies up to 15 ps from the value at tt_fresh, so those points take up to 13 trials. The goal of at most 8 trials at any point after a table's first is missed at three of the sample's 768 such points by one trial, and at 18 of the CI sample's 120. The trials took 56 % of their former time points in the sample and 51 % in the CI sample, against the goal of half. Most of the remaining time points lie in the window from the measured edges to the judging time, whose breakpoints every 3 ps keep every trial stepped alike there, and along the data ramps, whose breakpoints stop a slow data move from halting a trial. `signoff/pending` holds the three misses.

### Cost of the seven seed cells at nine corners

The seven seed cells have 96 constraint tables of 7 × 7 points at a corner: 92 of the six R cells and 4 of the SL twin. At three fresh and six aged corners, with run S6's 1.39 core-seconds a fresh grid point, 1.67 an aged one and 86.1 core-seconds of refinement a table, the tables would take 39.2 core-hours, 18.6 for the grids and 20.7 for the refinement. By the same reckoning run S5's method would take about 275 core-hours, with 8.01 core-seconds a grid point and 751 core-seconds of refinement a table. The design's goal for the whole library is 20 core-hours (R16), and the constraint tables alone exceed it, so `signoff/pending` holds it. The clock-to-Q sessions add to this. Run S5's took 86 core-seconds for each 7 × 7 delay group of the sample's cells, and the seven cells have 26 delay groups in the kit's Liberty, which at nine corners and that rate would take 5.6 core-hours. The other cells' delay benches are not built, so that figure assumes their groups cost what the flop's does.

Run S8 measured the constraint searches of its 96 tables at 20,316 core-seconds, 7,338 for the grids and 12,978 for the refinement, or 212 a table, where run S6 took 2,578 for 16 tables, or 161 a table. The scan flop's groups without a `when` check each midpoint in both their states, and its tables took more added index values. At run S8's rate a table, the seven cells' 96 tables at nine corners would take 50.8 core-hours.

Run S12 built the set/reset flop's 16 constraint tables at each of two corners, eight searches a corner since each group with a `when` shares its side state with the plain group. Its jobs took 16,264 core-seconds in all. The delay and transition sessions, 14 preset and clear groups and clock-to-QN at both corners, took 4,230 in 182 sessions, the capacitance sessions 65, the grid searches 4,945 and the 1,666 refinement checks 7,024. Some fresh grid trials came from the cache of the stopped 4 × 5 build named in run S12's row, so the grids' figure is a lower bound. The cell's constraint tables thus cost 5,985 core-seconds a corner, 374 a written table against run S8's 212. The cell has 28 constraint tables at a corner, twelve of them the non_seq arcs that no bench builds yet. At run S12's rate a table, its 28 tables at nine corners would take 26.2 core-hours and its delay groups 5.3 more, where run S8's rate gave its tables 14.8. With that part measured, the seven cells' 96 tables at nine corners would take 62.1 core-hours, against the goal of 20 for the whole library.

Run A1 measured every part of the sample's build at once. It spent 43,029 core-seconds at tt_fresh and 47,370 at tt_10y. At tt's cost, three fresh and six aged corners would take 114.8 core-hours. The set/reset flop's twelve non_seq tables, which no bench builds yet, would add 12.7 at the 422 core-seconds a constraint table that its sixteen built tables took in run A1. That makes 127.5 core-hours against the goal of 20. The estimate of 62.1 above counted the constraint tables alone at the rates of runs S8 and S12 and did not hold the scan flop's refinement as run A1 measured it.

Run A3, with both of the levers that it added, spent 33,290 core-seconds at tt_fresh and 38,447 at tt_10y. Three fresh and six aged corners at that cost would take 91.8 core-hours, and the set/reset flop's twelve non_seq tables 12.6 more at its 419 core-seconds a constraint table, 104.4 in all against the goal of 20. At run A1's speed of the machine it would be about 112.

## Cost of a library build

`toage lib` ends with tables of the core-seconds of the sessions that ran, by part, cell and corner, and the pool's idle core-seconds. Run E1 built three cells of the sample with refinement at tt_fresh and tt_10y, from an empty bench cache and with the method as it stood, one phase after another. The cells are DFFHQNx1, the latch DHLx2 and the set/reset flop DFFASRHQNx1. They hold the parts that cost most in run S12: the set/reset flop's refinement, the latch's setup tables that refine longest, and the base flop.

| part | run E1, core-seconds | run E3, core-seconds |
|---|---|---|
| delay and transition | 6,015 | 6,445 |
| capacitance | 121 | 122 |
| reference runs | 998 | 1,119 |
| grid trials | 9,121 | 9,871 |
| own references | 940 | 1,163 |
| refinement checks | 12,968 | 15,305 |
| all parts | 30,163 | 34,025 |
| pool idle | 3,849 of 34,012 | 1,148 of 35,173 |

The library step took 81 minutes on seven workers: 27 for the first phase, 16 for the aged searches and 38 for the refinement, whose last rounds held a few of the latch's points each. By cell it spent 19,792 core-seconds on the set/reset flop, 6,654 on the latch and 3,717 on DFFHQNx1. Refinement checks took 43 % of the busy time, grid trials 30 % and the delay and transition sessions 20 %, the same order as the set/reset flop's 43, 30 and 26 % in run S12. The grids took 6.05 trials a point on average, reference runs and plateau steps included, against the goal of 3. The 5,136 refinement checks took 4.79, and 3,566 of them were decided by two trials.

Run E3 built the same three cells from an empty cache with the one-trial decision and the pool of chains, on six workers, and its core-seconds stand beside run E1's in the table above. Its pool ended after 98 minutes. Its refinement checked the same 5,136 midpoints as run E1 at 4.35 trials each, against 4.79, and decided 3,753 of them without a full search. Its searches are the same trials as run E1's and took 8 % longer in all, from 6 % less for DFFHQNx1 to 13 % more for the set/reset flop. That lies within the spread of this machine's speed that run B0 saw, so core-seconds of runs apart compare only to that spread, and the count of trials is the figure to compare. The constraint chains had all ended after 80 minutes, and from then on the delay and transition sessions kept every core busy until the last few minutes, as the run folders' times show.

`toage compare` set every value of run E3's libraries against run E1's. Every table holds the same index values. The largest constraint move is +0.003 ps, hold of a falling D of DFFHQNx1 at tt_10y with 160 ps of D and 240 ps of CLK, and no delay or transition value moved.

### The levers

| lever | measured | taken |
|---|---|---|
| a midpoint decided by one trial where both neighbours' searches ended steeper than 28 mV/ps and their lesser slope puts the crossing within half the limit | run E2 at commit 3f7bb13 checked 5,611 midpoints at 4.61 trials each and decided 3,990 without a full search, against run E1's 5,136 at 4.79 and 3,566. On the whole sample it took 8 % fewer trials a check, runs A1 and B2 below | yes |
| one pool for the whole build, each state's aged search right after its fresh search and each table's refinement right after its own searches | run E3's pool stood idle 70 % fewer core-seconds than run E1's phases, as the table above gives, and run A1's below stood idle for under 3 % of its time | yes |
| an aged table's refinement started from the index values that its fresh table added | in run E2 the aged recovery of RESETN then ended with 120 and 140 ps of RESETN's slew on its axis and missed by 1.01 times the limit at their midpoint, where run E1's own choice of 130 ps left 0.99. It also missed where an added value counted against the cap only if the aged table missed there itself | no |
| a hold trial's preparing data move during the clock's high phase (run H) | 3 % fewer time points, and only where both slews are equal. Margins moved by up to 6.2 mV at 5 ps on both pins and by 3.2 to 5.3 mV at 320 ps, against the issue's 1 mV. Removal moved by a whole resolution step, 0.1 ps | no |
| breakpoints along the data ramps every 8 or 10 ps instead of 4 (run J) | hold-like trials fell from 863 time points on average to 782 at 8 ps and 766 at 10 ps, setup-like ones from 576 to 540 and 533. No session failed, but six trials moved by more than 1 mV, all at a 5 ps data slew, up to 3.82 mV for the aged removal of RESETN at 5 and 320 ps. Steps of 2 and 3 ps moved the same margins as much | no |
| a group without a `when` takes each refinement check that its side states' own groups settle, and the later of two groups of one state takes every check of the earlier | runs Z0 and Z1 below: 11,937 sessions of 13,483 core-seconds no longer ran, and 1,455 sessions of 1,445 core-seconds ran instead, all of the scan flop | yes |
| a plateau check that finds no plateau keeps the shared reference's crossing without closing one on the point's own reference, which the search discarded | runs Z1 and Z2 below: 1,590 sessions of 1,579 core-seconds no longer ran, and the grids took 4.65 trials a point against 4.75 | yes |

Run H found that the preparing move itself is not what makes a hold trial long. In a trial at 320 ps on both pins its ramp's breakpoints cost about 447 time points in either timeline. It also found that a hold trial's margin depends on how long D has settled. At 320 ps on both pins and −5.3 ps, the margin of a rising D was −293, −126 and −49 mV after 0, 400 and 800 ps more settling.

### The sample from an empty cache

Run A1 rebuilt the whole sample, seven cells at tt_fresh and tt_10y, with the method of this section's levers. `make` took 198 minutes on eight workers, 194 of them in the pool.

| cell | delay and transition | capacitance | reference runs | grid trials | own references | refinement checks | all parts |
|---|---|---|---|---|---|---|---|
| DFFASRHQNx1 | 4,343 | 83 | 266 | 5,807 | 678 | 6,751 | 17,928 |
| DFFHQNx1 | 307 | 7 | 86 | 1,191 | 85 | 1,545 | 3,223 |
| DFFHQNx1 (SL) | 287 | 7 | 92 | 1,335 | 339 | 3,986 | 6,047 |
| DFFHQNx3 | 451 | 9 | 110 | 1,322 | 38 | 1,290 | 3,220 |
| DHLx2 | 422 | 5 | 544 | 1,431 | 142 | 3,505 | 6,048 |
| ICGx1 | 792 | 20 | 258 | 5,855 | 206 | 4,058 | 11,190 |
| SDFHx1 | 1,782 | 89 | 781 | 10,134 | 635 | 29,322 | 42,742 |
| all cells | 8,384 | 219 | 2,137 | 27,076 | 2,125 | 50,458 | 90,398 |

The table is in core-seconds. The pool stood idle for 2,562 core-seconds of 92,961. It kept all eight cores on constraint work for its first 170 minutes and then ran the delay and transition sessions, as the run folders' times show. Refinement checks took 56 % of the busy time, grid trials 30 % and the delay and transition sessions 9 %. The scan flop alone took 47 %, most of it in refinement. Each of its groups without a `when` checks every midpoint in both of its states, at the value interpolated in its own table, the larger of the two states'. Its trials therefore seldom match those of the `when` groups that check one state each, and the cache takes only identical trials. The scan flop's refinement ran 7,200 jobs, 624 of them from the cache, for 2,580 distinct pairs of a state and a midpoint. The grids took 4.75 trials a point, as in run S12. The 16,779 refinement checks took 3.98 trials each, and 13,431 of them were decided without a full search. Run S12, with the method before the levers, made 16,771 checks and held the same 199 plateaus among the grid points and 608 among the checks.

The ten tables of the five groups that stay out of the libraries because a table of theirs still misses after refinement took 12,327 of the 66,836 trials of refinement, or 18 %, since each refines until its cap. Each of the five tables that miss themselves ended with the miss that its pending row gives from run S9 or S10.

Run B2 built the sample again with the method before the levers, at run E1's commit, from a copy of run A1's cache. Its 16,771 refinement checks took 4.34 trials each, against run A1's 3.98, and 12,914 were decided by two trials. `toage compare` set every value of run A1's libraries against run B2's and the other way round. Every table holds the same index values. No value moved beyond the limits: the largest constraint moves are +0.008 ps for a fall_constraint, hold of a falling D of DFFHQNx3 at tt_10y with 160 ps of D and 240 ps of CLK, and +0.004 ps for a rise_constraint, the scan flop's SE setup when D and not SI at tt_10y with 240 ps on both pins. The delay and transition sessions of both runs are the same decks, so no cell_rise, cell_fall or transition value moved.

Run S12 took about three and a half hours on six to eight workers from a partly filled cache, before the cost table existed, so its core-seconds are not known. Run A1's 198 minutes are three times the goal of about an hour, and `signoff/pending` holds that goal. `signoff run signoff/toage.toml` on run A1's libraries ended in SIGNOFF PASS with all 400 arcs items and a kit median of 3.24 % over 3,234 entries at tt_fresh, as on run S12's.

### Checks taken from the groups of each side state

Run A3 rebuilt the whole sample from an empty cache with two more levers, both in the levers table above. A group without a `when` waits for the groups of its side states and takes each refinement check that their checks at the same point settle, as the README's Grids section describes. A plateau check that finds no plateau keeps the shared reference's crossing, as before, but no longer closes a crossing on the point's own reference first. `make` took 156 minutes on eight workers, against run A1's 198, and the pool stood idle for 578 of 72,315 core-seconds.

| cell | delay and transition | capacitance | reference runs | grid trials | own references | refinement checks | all parts | run A1, all parts |
|---|---|---|---|---|---|---|---|---|
| DFFASRHQNx1 | 3,685 | 65 | 276 | 6,003 | 698 | 6,416 | 17,143 | 17,928 |
| DFFHQNx1 | 289 | 5 | 79 | 1,116 | 75 | 1,359 | 2,923 | 3,223 |
| DFFHQNx1 (SL) | 273 | 7 | 75 | 1,181 | 271 | 3,107 | 4,915 | 6,047 |
| DFFHQNx3 | 303 | 6 | 104 | 1,229 | 34 | 1,260 | 2,937 | 3,220 |
| DHLx2 | 282 | 5 | 543 | 1,312 | 137 | 3,314 | 5,592 | 6,048 |
| ICGx1 | 656 | 15 | 248 | 5,857 | 213 | 3,802 | 10,791 | 11,190 |
| SDFHx1 | 1,651 | 65 | 727 | 8,965 | 595 | 15,432 | 27,434 | 42,742 |
| all cells | 7,138 | 168 | 2,053 | 25,663 | 2,023 | 34,691 | 71,737 | 90,398 |

The table is in core-seconds, 19.9 core-hours in all against run A1's 25.1. Part of the fall is the machine. The 64,896 sessions that both runs ran are the same decks, and they took 74,776 core-seconds in run A1 and 69,807 in run A3, 6.6 % less. The replays Z0, Z1 and Z2 give each lever's gain in sessions that ran or did not, each timed in the run that ran it. Run Z0, with neither lever, asked for exactly run A1's 78,423 sessions, and run Z2, with both, for exactly run A3's 66,351, so both builds follow from their commits and the cache alone. Between them, the shared checks saved 12,038 core-seconds and the plateau checks 1,579, 15.1 % of run A1's busy time together. At run A1's speed run A3 would thus have taken about 76,800 core-seconds.

The build took 4,914 checks from other groups, 4,016 of them decided. The scan flop's groups without a `when` took 2,040 of them, 1,662 decided, and ran the rest, and its refinement fell from 29,322 core-seconds to 15,432. The other 2,874 belong to the clock gate and the set/reset flop, whose groups of one side state come with and without a `when`. These were the same decks before, so the cache had already taken one of each pair, and the second group now waits for the first instead of holding a worker. The 11,796 checks that ran took 3.47 trials each, and 9,410 of them were decided without a full search. The grids took 4.65 trials a point with the same 199 plateaus.

`toage compare` set every value of run A3's libraries against run A1's and the other way round. Every table holds the same index values. The largest constraint moves are −0.016 ps for a fall_constraint, the scan flop's hold of a falling D at tt_fresh with 240 ps of D and 5 ps of CLK, and +0.004 ps for a rise_constraint, its SE setup at tt_fresh with 20 ps of SE and 240 ps of CLK. Both are full searches at an index value that the refinement added, which closed their 0.1 ps bracket from another start than in run A1. The first is the search of the side state's own group, and the second the group's own search from the decided value that it took from that group. No cell_rise, cell_fall or transition value moved. `signoff run signoff/toage.toml` on run A3's libraries ended in SIGNOFF PASS with all 400 arcs items and a kit median of 3.24 % over 3,234 entries at tt_fresh, as on run A1's.

## Planning a library

Planning turns a scenario into its job list, and before commit 32c9dd0 every job parsed the kit netlist again and looked up its arcs in the kit Liberty. Run L timed `cost.plan` on the sample scenario, the cost benchmark's 408 sessions of DFFHQNx1 and DFFHQNx3 on four netlists each, in one process on one core, twice at each commit. At commit 6b91ef8 it took 61.4 and 64.2 s of CPU, and a profile of 49 of its jobs put 70 % of their time in the netlist extraction. At commit cba0a59, which reads each cell's kit structure once per cell and corner, it took 1.8 and 2.1 s, most of it the one parse of the kit Liberty. The two commits planned the same 408 decks, compared session by session with the build folder's path set aside.

## Zero shift of a constraint table

The zero-shift test of `tests/test_constraint.py` searches the CI sample's setup table of a rising D on the fresh netlist and on an aged netlist whose 24 gate sources are all 0 V. In run K3 the two tables, read back from its cache, differed by at most 0.0018 ps, at a 5 ps D slew and a 160 ps CLK slew, against the bound of 0.1 % or 0.05 ps. Interpolating each value within the last bracket matters here: a value taken at the bracket's passing end would move by up to 0.1 ps whenever a netlist shifted the boundary across a trial.

## Ageing at 20 ps and 2.88 fF

`toage ratios scenarios/sample.toml` on run S7, under the present sample workload:

| cell | table | fresh | ten years | aged / fresh |
|---|---|---|---|---|
| DFFHQNx1 | cell_rise | 66.67 ps | 80.50 ps | 1.207 |
| DFFHQNx1 | cell_fall | 66.93 ps | 81.24 ps | 1.214 |
| DFFHQNx1 | rise_transition | 38.11 ps | 43.94 ps | 1.153 |
| DFFHQNx1 | fall_transition | 36.39 ps | 42.12 ps | 1.158 |
| DFFHQNx3 | cell_rise | 72.06 ps | 87.84 ps | 1.219 |
| DFFHQNx3 | cell_fall | 79.83 ps | 99.70 ps | 1.249 |
| DFFHQNx3 | rise_transition | 30.00 ps | 34.91 ps | 1.164 |
| DFFHQNx3 | fall_transition | 33.65 ps | 39.71 ps | 1.180 |

Run S, under the earlier workload and PBTI fraction, gave ratios of 1.092 to 1.150 at the same point.

### Drive and threshold-voltage trends

`toage ratios scenarios/sample.toml` on run S8 gives each table's aged-to-fresh ratio at 20 ps and 2.88 fF, and each constraint table's with 20 ps on both pins. The move in brackets is the aged value less the fresh one. The SL twin's setup tables are left out of its libraries, and their values here are the grid points of the search in its `constraints.csv`.

| quantity | DFFHQNx1 | DFFHQNx3 | DFFHQNx1 (SL) | SDFHx1 |
|---|---|---|---|---|
| clock-to-QN, QN rising | 1.207 (+13.83 ps) | 1.219 (+15.78 ps) | 1.146 (+6.31 ps) | 1.209 (+14.27 ps) |
| clock-to-QN, QN falling | 1.214 (+14.31 ps) | 1.249 (+19.87 ps) | 1.166 (+6.93 ps) | 1.217 (+14.94 ps) |
| setup of a rising D | 1.303 (+2.90 ps) | 1.292 (+2.68 ps) | 1.219 (+1.07 ps) | 1.239 (+5.04 ps) |
| setup of a falling D | 0.892 (−0.12 ps) | 0.919 (−0.10 ps) | 0.781 (−0.43 ps) | 1.167 (+2.34 ps) |
| hold of a rising D | 1.228 (−1.01 ps) | 1.240 (−1.00 ps) | 1.515 (−0.82 ps) | 1.176 (−2.22 ps) |
| hold of a falling D | 1.153 (+1.89 ps) | 1.141 (+1.76 ps) | 1.014 (+0.15 ps) | 1.367 (+1.59 ps) |

The x3 flop's clock-to-QN ages a little more than the x1's, and their constraints move alike. The SL twin's clock-to-QN ages about a third less. The shifts of its devices are those of the R flop within 0.07 mV, because the stress is the same and the sample's law does not depend on the threshold, but its threshold is about 130 mV lower (run V), so the same shift takes a smaller share of its overdrive. Its constraint moves are a third to a tenth of the R flop's. Where a constraint lies near zero its ratio says little, and the move is the figure to read.

## Gate sources and Newton's current test

The issue that reported the stall measured the clock-to-Q deck of commit 6a11c25 at 320 ps and 46.08 fF: 33 s of one core on the fresh netlist, 1377 s on an aged one, and 396 s on a netlist whose shifts were all zero, which gave the fresh delays within 0.001 ps. Run F found the cause at 5 ps and 46.08 fF, where the same pattern shows in seconds. The time is ngspice's own analysis time, a wall time, from sessions that ran at most eight at once on eight cores. It varies by up to a half with what else the machine runs, while the counts repeat exactly.

| netlist | abstol | analysis time | Newton iterations | time points | rejected points |
|---|---|---|---|---|---|
| fresh | 1e-12 A | 6.6 s | 27,962 | 4,630 | 259 |
| every shift zero | 1e-12 A | 36.0 s | 132,438 | 8,402 | 1,212 |
| every shift zero, each gate source replaced by a 1 mΩ resistor | 1e-12 A | 4.7 s | 17,049 | 4,296 | 154 |
| every PMOS +50 mV, every NMOS −25 mV | 1e-12 A | 19.2 s | 79,443 | 6,423 | 714 |
| fresh | 1e-10 A | 2.8 s | 8,587 | 4,029 | 85 |
| every shift zero | 1e-10 A | 2.6 s | 8,836 | 4,016 | 82 |
| every PMOS +50 mV, every NMOS −25 mV | 1e-10 A | 3.4 s | 8,835 | 4,017 | 71 |

A source of zero volts changes nothing in the circuit, yet it took almost five times the Newton iterations, while resistors in the same places did not. A voltage source adds its current to the unknowns of the Newton iteration, and ngspice tests each such current against reltol times its value plus abstol, where it tests each node voltage against reltol times its value plus vntol (NIconvTest in src/maths/ni/niconv.c of the ngspice sources). The current through a gate source is the gate's charging current, which the trapezoidal rule ties to the gate voltage by 2C/h. For a gate of 0.1 fF at a step of 0.3 ps, the smallest that the breakpoint windows take, 1 pA of current is 1.5 nV of gate voltage, so at the default abstol Newton had to settle every gate to nanovolts. It took more iterations at every point, more points were rejected, and the step shrank. At 1e-10 A the same test asks 0.15 µV, still below the 1 µV asked of every node, and aged transients run as fresh ones do. The fresh ones run faster too, because the input sources' currents met the same test.

The other options that were tried do not serve. A shunt of 1e9 ohm on every node, in place of 1e12 ohm, ran the zero-shift point in 3.1 s but the fresh one in 71 s. The issue that reported the stall found that a charge tolerance of 1e-16 C stops the aged transient with a time step too small at a gate node, and that gear integration costs 78 s at 320 ps and 46.08 fF.

At 320 ps and 46.08 fF, with abstol at 1e-10 A, run F took 2.2 s for every PMOS at +50 mV and every NMOS at −25 mV, against the issue's 1377 s, and read 341.39 ps for the second clock-to-QN, as the issue did. The fresh netlist took 2.7 s and read 288.82 ps against the issue's 288.81 ps. Over the whole 7 × 7 grid of DFFHQNx1, the netlist with every shift zero differed from the fresh one by at most 0.028 ps (0.027 %), against the zero-shift bound of 0.1 % or 0.05 ps.

## How far the fix moved the tables

Run C against the samples that commit 6a11c25 held, every entry of the CI sample:

| corner | table | largest move | at slew and load | largest relative move |
|---|---|---|---|---|
| tt_fresh | cell_rise | −0.008 ps | 10 ps, 46.08 fF | 0.004 % |
| tt_fresh | cell_fall | −0.021 ps | 20 ps, 46.08 fF | 0.010 % |
| tt_fresh | rise_transition | −0.020 ps | 320 ps, 46.08 fF | 0.017 % |
| tt_fresh | fall_transition | −0.029 ps | 320 ps, 46.08 fF | 0.027 % |
| tt_10y | cell_rise | −0.012 ps | 5 ps, 46.08 fF | 0.004 % |
| tt_10y | cell_fall | +0.011 ps | 5 ps, 23.04 fF | 0.007 % |
| tt_10y | rise_transition | +0.006 ps | 320 ps, 2.88 fF | 0.015 % |
| tt_10y | fall_transition | +0.007 ps | 320 ps, 1.44 fF | 0.023 % |

The capacitance of D moved most: its fall value at tt_fresh went from 0.5470 to 0.5521 fF (+0.93 %), and so did the pin's capacitance, the larger of rise and fall. Every other capacitance moved by at most 0.19 %. Run S's ratios at 20 ps and 2.88 fF equalled those before the fix but for DFFHQNx3's cell_fall at tt_fresh, which moved from 79.82 to 79.83 ps.

## Cost of the benches

Run B ran every point of the clock-to-Q grid, and each input pin of the capacitance deck, as a session of its own on four netlists of each cell: fresh, every shift zero, the sample's ten-year netlist, and 80 mV on every device of both polarities. Each session ran three times and the least CPU time counts. The cost of a whole 7 × 7 session is the sum over its 49 one-point sessions, which counts each one's start-up of about 0.03 s.

| cell | session | fresh | every shift zero | ten years | 80 mV on every device |
|---|---|---|---|---|---|
| DFFHQNx1 | clock-to-Q, 7 × 7 | 73.9 s | 78.1 s | 80.2 s | 78.9 s |
| DFFHQNx1 | capacitance of CLK | 0.7 s | 0.7 s | 0.8 s | 0.7 s |
| DFFHQNx1 | capacitance of D | 0.7 s | 0.7 s | 0.7 s | 0.7 s |
| DFFHQNx3 | clock-to-Q, 7 × 7 | 79.4 s | 84.2 s | 83.5 s | 85.2 s |
| DFFHQNx3 | capacitance of CLK | 0.8 s | 0.8 s | 0.8 s | 0.8 s |
| DFFHQNx3 | capacitance of D | 0.7 s | 0.8 s | 0.8 s | 0.8 s |

The goals are an aged-to-fresh ratio of at most 2 at every point and a whole 7 × 7 clock-to-Q session in at most 120 core-seconds. The worst ratio in run B was 1.86, on the ten-year netlist of DFFHQNx1 at 40 ps and 1.44 fF (2.24 s against 1.20 s). Run B0 measured the same decks with a worst ratio of 1.67, but its clock-to-Q sessions took 88.2 to 94.0 s for DFFHQNx1 and 119.6 to 129.5 s for DFFHQNx3, so the speed of this machine varied by half within an hour. DFFHQNx1 meets both goals in both runs. DFFHQNx3 met the session goal only in run B, and it stands in `signoff/pending` until it holds with a margin. Its sessions cost the most because its load grid reaches 92.16 fF, where the transient is longest and the step outside the measured windows may not exceed 10 ps. In run F, steps of a twentieth of the expected transition without that bound stopped the transient at 160 and 320 ps slews with the largest loads, with a time step too small at the clock input's gate, so the bound stays. The CPU time of one session also depends on what else runs: in run F the largest point of DFFHQNx3 took 2.4 s alone and 4.0 s while seven other sessions ran on the other cores, which is why runs B and B0 kept two workers on two cores, as CI has them.

The most time points that one transient took in run B were 5,892 for the clock-to-Q deck and 781 for the capacitance deck, and the two stress sessions of the sample took 84,271 and 84,259, or 1.62 per maximum step of their length. The limits in the README are about twice these.

The CI sample has 14 clock-to-Q sessions, one per slew row at each corner, and 4 capacitance sessions. In run K the zero-shift test had already left the 7 fresh clock-to-Q sessions in the cache, and the other 11 sessions took 68 s together. Started longest first on two workers, they ended after 35 s, so neither core waited at the end.

### Constraint trials

Run P timed 24 trial decks of the constraint bench again with four bounds on the step outside the measured window. Their mean CPU time of one core was 0.76 s at 10 ps (627 time points), 0.79 s at 5 ps, 1.00 s at 2 ps and 1.16 s at 1.4 ps (1,230 time points), which is the clock-to-Q bench's rule at the 0.72 fF load of DFFHQNx1. None of the 24 failed at any bound, but one hold trial of an earlier sample run stopped with a time step too small at 10 ps and ran at 9, 8, 5, 2 and 1.4 ps, so the trials took the clock-to-Q bench's rule throughout until commit 7ba369a.

Run W counted where the time points of a trial go, on twenty trial decks rendered by commit 83858b2 and by commit f425a3b. Now the step may grow to 10 ps wherever the outcome is not decided, while breakpoints hold it to 3 ps in the judged window and to 4 ps along each data ramp outside it. The mean over the twenty trials:

| part of the trial | 83858b2 | f425a3b |
|---|---|---|
| settling gaps before the measured window | 331 | 109 |
| preparing edges and data ramps before the measured window | 352 | 195 |
| measured window, to the judging time | 352 | 240 |
| tail after the judging time | 145 | 87 |
| whole trial | 1,181 | 632 |

No trial of runs C7 and S6 stopped with a time step too small. An ngspice session of the bench starts in about 0.05 s of one core, which is why each trial may be a session of its own.

## Stress and shifts

Under the earlier sample workload (1 ns period, clock duty 0.3, data toggle 0.1, 256 drawn cycles and their complement, 125 °C, 0.7 V), run S gives these stress fractions and ten-year shifts for DFFHQNx1. The PBTI prefactor is half the NBTI one.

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

In run S8 the scan flop holds SE low, so the devices on SE and its inverted node take the whole lifetime's stress or none. The PMOS M30, gated by SE with its source at VDD, and the NMOS M3, gated by the inverted SE, read a stress fraction of 1 and shift 56.06 mV at ten years. The NMOS M2 and M14, gated by SE, and the PMOS M19, gated by the inverted SE, read 0 and shift nothing (R6). Under rd_h2, against the calibration device's 50 mV at a fraction of 0.503141, a fraction of 1 gives 50 mV × (1 / 0.503141)^(1/6) = 56.06 mV, the value that the shift table holds. Their shifts exceed the calibration's 50 mV because the calibration scenario holds only the two base flops, whose most-stressed PMOS is stressed half the time. The devices on SI, which toggles as D does, read 0.24, against 0.50 for M4 and M20 on D. The NMOS M5 on SI sits in series with M2, which SE holds off.

## Threshold voltage and the jedec law

Run V measured |Vth| of each device flavour by the constant-current criterion, 500 nA · W/L at |Vds| = 0.1 V, with one fin of 27 nm width per fin and 20 nm length, so a criterion of 675 nA.

| flavour | nmos | pmos |
|---|---|---|
| rvt | 279.161 mV | 262.704 mV |
| lvt | 209.838 mV | 200.784 mV |
| slvt | 146.911 mV | 138.482 mV |

The second reading of `tests/test_threshold.py`, the shift calculator's own Id–Vg sweep in 1 mV steps read by interpolating log |Id|, gave 279.162 mV for nmos_rvt and 262.706 mV for pmos_rvt, 0.0014 and 0.0015 mV above the product's values, against the test's bound of 1 mV.

Run N calibrated the sample's prefactors. The most-stressed PMOS of the sample's cells is now M27 of DFFHQNx3, at a stress fraction of 0.503141, and its mean |V(gate) − V(source)| while stressed less |Vth| of pmos_rvt gives an overdrive of 0.426782 V. A hand calculation checks g0: 0.05 V / (exp(−0.14 eV / (kB · 398.15 K)) · 0.426782² · (0.503141 · 10 years)^0.2) = 0.3720, and the stored value is 0.3719785. The reaction-diffusion prefactor moved from 0.1203192 to 0.1271421 with the workload, and 0.1203192 · (0.700513 / 0.503141)^(1/6) = 0.12714 checks it.

## Reference test of the shift chain

Run R compared the gate source of each of the 24 devices at one and ten years, under four pairs of laws, with `tests/shiftcalc.py`. The worst disagreement used 0.70 of its tolerance: M4 at ten years under NBTI rd_h2 and PBTI rd_h, −18.5712 mV in the aged netlist against −18.5603 mV from the calculator, with a tolerance of 0.0157 mV. The largest absolute difference was 0.090 mV, M16 at ten years under jedec, 0.21 of its tolerance of 0.430 mV. The tolerances ran from 0.0005 to 0.49 mV.

| device | gate | stress fraction, product | calculator | ten years, rd_h2 on both polarities |
|---|---|---|---|---|
| M12 (PMOS) | CLK | 0.700505 | 0.700539 | +52.8352 mV |
| M0 (NMOS) | CLK | 0.300356 | 0.300000 | −22.9402 mV |
| M16 (PMOS) | internal clock | 0.149378 | 0.149133 | +40.8384 mV |
| M17 (PMOS) | the latch node | 0.494557 | 0.494578 | +49.8568 mV |

The stack M16 and M17 lies 0.345 apart in stress fraction, so a shift on the wrong transistor of the stack shows. The waveform held CLK high for 0.3000 of the counted window, and D toggled 10 times in the 64 drawn cycles, inside the bound of 0 to 20 for a toggle probability of 0.1. The reference case takes the sample's prefactors, calibrated at a clock duty of 0.5, so M12, stressed for 0.70 of the time here, shifts more than the 50 mV of the calibration.

Run R also ran the chain of `tests/test_duty_trend.py`. The PMOS and the NMOS gated by CLK move as R8 requires.

| device | clock duty 0.3 | clock duty 0.7 |
|---|---|---|
| M12 (PMOS), stress fraction | 0.700505 | 0.300512 |
| M12, ten years | +52.8352 mV | +45.8844 mV |
| M0 (NMOS), stress fraction | 0.300356 | 0.700361 |
| M0, ten years | −22.9402 mV | −26.4167 mV |

## Planted faults

`signoff run signoff/ci.toml` applies each patch of `tests/faults/` to a copy of the project and runs the named test there. Each fault must fail it with the message named in the configuration, and the clean copy must pass. In run C5 all six entries were caught. The messages below are the first of each failing run.

| fault | test | first failing value |
|---|---|---|
| nbti_on_nmos | reference | M0 at one year: −31.2580 mV in the aged netlist against −15.6259 mV from the calculator, tolerance ±0.0088 mV |
| duty_complement_extractor | reference | M0 at one year: −17.9944 mV against −15.6259 mV, tolerance ±0.0088 mV |
| duty_complement_extractor | duty trend | M0, the NMOS on CLK, at one year: 17.9944 mV at clock duty 0.3 and 15.6228 mV at 0.7, where it should rise |
| duty_complement_stimulus | reference | CLK high for 0.7000 of the counted window against a clock duty of 0.3, tolerance 0.0020 |
| exponent_swap | reference | M0 at one year: −59.6109 mV against −15.6259 mV, tolerance ±0.0088 mV |
| stack_swap | reference | M2 at one year: −16.0625 mV against −17.0436 mV, tolerance ±0.0005 mV, and M16 at ten years +49.8568 mV against +40.8273 mV |
| when_ignored | side states | D setup `when (!SE * SI)` benched in the states SE=0,SI=0 and SE=0,SI=1 in place of SE=0,SI=1 alone, in a copy of commit 8b3d591 with the patch applied, before the fault joined `signoff/ci.toml` |
| plateau_ignored | synthetic plateau margins | run P3's margins on a shared reference 0.2 ps shorter, searched from −5 ps: −1.33 ps, the first crossing, where the plateau's edge is 0.64 ps, in a copy of commit 97db302 with the patch applied |

The six fault runs and their clean runs took 722 s together. In run K14 all seven faults were caught, the side-state fault among them, and the faults check took 137 s.

## Margin of ageing

Run M characterised DFFHQNx1 fresh and at ten years under two workloads and three PBTI fractions, with the NBTI prefactor calibrated on each workload, the kit's 7 × 7 delay grid and the CI sample's 4 × 4 constraint grid. Each cell of the table is an arc's margin, the median over its points of the move divided by twice the arcs check's tolerance, 2 × max(5 % of the fresh value, 2 ps). The last row is each trial's least margin.

| arc | duty 0.3, PBTI 0.5 | duty 0.3, PBTI 0.75 | duty 0.3, PBTI 1.0 | duty 0.5, PBTI 0.5 | duty 0.5, PBTI 0.75 | duty 0.5, PBTI 1.0 |
|---|---|---|---|---|---|---|
| CLK to QN cell_rise | 1.518 | 1.675 | 1.870 | 1.701 | 1.884 | 2.120 |
| CLK to QN cell_fall | 1.249 | 1.599 | 1.954 | 1.396 | 1.794 | 2.192 |
| CLK to QN rise_transition | 1.351 | 1.385 | 1.419 | 1.448 | 1.486 | 1.520 |
| CLK to QN fall_transition | 0.678 | 0.940 | 1.292 | 0.727 | 1.002 | 1.381 |
| D setup_rising rise_constraint | 0.750 | 1.268 | 1.864 | 0.816 | 1.291 | 1.784 |
| D setup_rising fall_constraint | 1.402 | 1.613 | 2.046 | 1.581 | 1.827 | 2.165 |
| D hold_rising rise_constraint | 0.651 | 1.155 | 1.625 | 0.705 | 1.247 | 1.792 |
| D hold_rising fall_constraint | 1.533 | 1.881 | 2.019 | 1.799 | 2.098 | 2.033 |
| least | 0.651 | 0.940 | 1.292 | 0.705 | 1.002 | 1.381 |

The duty of 0.5 with a data toggle of 0.5 and a PBTI fraction of 1.0 gives the largest least margin, 1.381, and is now the sample. Every arc moves by more than twice its tolerance there at the median. The trial changed the clock duty and the data toggle together, so it does not tell their effects apart. A duty of 0.5 stresses the devices gated by the clock and by its inverse alike, so the calibration pins a device at a stress fraction of 0.50 in place of 0.70, and most devices shift more.

The median is the arc's figure because a least over the points cannot rank the samples. Ageing moves setup and hold one way at some slews and the other way at others, so every constraint table has points that hardly move. In run M the least point of every trial lay in a constraint table, between 0.001 and 0.044, for instance setup of a falling D at 40 ps and 40 ps in the chosen trial, which moved from −0.74 to −0.73 ps. The delay and transition tables keep short points too. In the chosen trial 7 of the 49 points of fall_transition and 14 of rise_transition are short, all at the 0.72 fF load, where the transition is about 19 ps and moves about 3 ps against the 4 ps needed. `toage margin` prints each arc's least point and its count of short points beside the median.

CI runs `toage margin` on the CI sample with the pending list. At commit da96066 the CI sample equals the chosen trial, and no arc is short, so `signoff/pending` holds no margin row for it.

Run S4 built the present sample with the kit's 7 × 7 constraint grids and their refinement. Its least margin is 1.048, hold of a rising D of DFFHQNx3, and no arc of either cell is short. On the full grid 19 to 24 of the 49 or 56 points of each constraint table are short.

| cell | least arc margin | arc | transitions at the smallest load |
|---|---|---|---|
| DFFHQNx1 | 1.050 | D hold_rising rise_constraint | 7 short points of fall_transition and 14 of rise_transition, as in run M |
| DFFHQNx3 | 1.048 | D hold_rising rise_constraint | none short, the least point 1.034 at 160 ps and 1.44 fF |

Run S8 compared 58 arcs of the four cells, leaving out the groups that refinement left out of either library. Seven arcs are short, and each stands in the pending list under `plan:margin:sample:`:

| cell | arc | margin |
|---|---|---|
| DFFHQNx1 (SL) | D hold_rising rise_constraint | 0.383 |
| SDFHx1 | SE setup_rising rise_constraint when (!D * SI) | 0.646 |
| DFFHQNx1 (SL) | CLK to QN fall_transition | 0.715 |
| DFFHQNx1 (SL) | CLK to QN rise_transition | 0.845 |
| DFFHQNx1 (SL) | D hold_rising fall_constraint | 0.862 |
| SDFHx1 | SI hold_rising rise_constraint when (D * SE) | 0.974 |
| SDFHx1 | SE hold_rising rise_constraint when (!D * SI) | 0.986 |

The arcs of DFFHQNx1 and DFFHQNx3 kept their margins of run S7, the least 1.047. The SL twin ages too little for the arcs check to tell its aged transitions and hold tables from the fresh ones, as the trends above show, and so do three of the scan flop's `when` groups.

## Time step of the clock-to-Q bench

Run T compared deck settings on the full grid of DFFHQNx1 at tt. With a 20 ps maximum step, the results moved by up to 2.2 ps when the relative tolerance went from 1e-3 to 1e-4, and an aged netlist with every shift zero missed the fresh tables at 70 of 196 entries, by up to 0.93 ps beyond the zero-shift bound of 0.1 % or 0.05 ps. A step of a twentieth of the expected transition still missed at 13 entries, by up to 1.19 ps beyond the bound. With the breakpoint windows that the deck now has, every entry met the bound, the worst lying 0.035 ps inside it, and each session took about 145 s of one core in that trial. The zero-shift test of the suite checks this on every run. Run T used the default abstol of 1e-12 A, and the section on gate sources gives the zero-shift figure at 1e-10 A.

## Settling before the measured edge (R15)

The design review read clock-to-QN 5.2 % low at 320 ps and 46.08 fF with 300 ps of settling. Our bench does not reproduce that. At about 300 ps between edges the first measured clock-to-QN read 265.47 ps against 265.45 ps under the rule, on the 20 ps step of the bench's first version, and the transient ended before the second output transition was over, which the bench reports as an error. `tests/test_bench.py` keeps both facts as checks, with the rule against three times its settling.

## Seed at low data activity (second review, case 5)

Run Q drew no data toggle at all with seed 18, so D stayed low over the drawn 256 cycles. Over that sequence alone the PMOS gated by D (M14) read a stress fraction of 1.0 and the NMOS gated by D (M2) 0.0, the failure the case describes. Over the whole window, with the complement appended, they read 0.5013 and 0.4987.

## CI time

Run K41, with the Verilog views and their check, ended in SIGNOFF PASS after 18 minutes 49 seconds on two cores of an otherwise idle machine. Run K42, one commit later with two more tests, took 21 minutes 36 seconds the same way, its tests 472 s against run K41's 398 s. Run K40, one commit earlier than K41, took 21 minutes 28 seconds while run V1's signoff and single test files ran on other cores. In all three the views check of the CI sample's two views took 1 s, and signoff's liberty and logic checks read them with no warning. Run K37, at commit 920de26 with the guard band, both starts and the sample's rebuild, ended in SIGNOFF PASS after 17 minutes 49 seconds on two cores of an otherwise idle machine. Its CI sample took 9.24 trials a point, against run K33's 5.63 with the plateau rule, and its unseen-point gate's worst point was −1.17 ps, 0.58 of the bound. Run K36, one commit after the planted glitch fault was regenerated, ended in SIGNOFF PASS after about 11 minutes the same way, with 197 s of tests, 54 s of unseen points and 156 s of signoff; the time of its other steps was not read. Run K33, with the plateau check that no longer closes a crossing on the point's own reference, ended in SIGNOFF PASS after 19 minutes 32 seconds on two cores of an otherwise idle machine, and its CI sample took 359 s where run K31's took 497 s. Run K32, one commit before the shared checks, ended in SIGNOFF PASS after 27 minutes 9 seconds the same way. Run K31 ended in SIGNOFF PASS after 26 minutes 25 seconds on two cores of an otherwise idle machine. Run K30, with run A1's figures in the pending list, ended in SIGNOFF PASS after 25 minutes 28 seconds on two cores while run B2 used five others. Run K28, with the cost table and the pool of chains, ended in SIGNOFF PASS after 37 minutes 56 seconds on two cores while run E3 used the other six. Run K27, with the set/reset flop's tests and ten planted faults, ended in SIGNOFF PASS after 21 minutes 18 seconds on two cores of an otherwise idle machine, the first run within the goal of 25, where runs K23 and K24 had taken about 31 minutes the same way. Run K26, one test commit earlier, ended in SIGNOFF PASS after 30 minutes 39 seconds on two cores while run S12's refinement ran eight workers on all eight cores, and run K25, one commit earlier, after 28 minutes 12 seconds while run S12's fresh tables used the other six. Run K23, with the latch's and the clock gate's tests and nine planted faults, ended in SIGNOFF PASS after 30 minutes 49 seconds on two cores of an otherwise idle machine. Run K22 took 32 minutes 18 seconds while run S10 shared the machine for its first seven minutes, and run K21 after 35 minutes 54 seconds while run S10's refinement kept the other six cores busy. Run K19 ended in SIGNOFF PASS after 30 minutes 22 seconds on two cores, against the limit of 60 minutes and the goal of 25. Run K16, with the plateau rule and the 4 × 5 grid too, took 36 minutes 5 seconds while run S9 kept all eight cores busy. Run K14 took 13 minutes 35 seconds, run K12 15 minutes 29 seconds, run K10 12 minutes 54 seconds, run K9 13 minutes 50 seconds, and run K7, with the bisection, 41 minutes 55 seconds.

| step | run K7 | run K9 | run K10 | run K12 | run K14 | run K16 | run K19 | run K21 | run K22 | run K23 | run K25 | run K26 | run K27 | run K28 | run K30 | run K31 | run K32 | run K33 | run K37 | run K40 | run K41 | run K42 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| system packages | 0 s | 0 s | 1 s | 0 s | 0 s | 0 s | 1 s | 0 s | 0 s | 1 s | 0 s | 0 s | 0 s | 0 s | 0 s | 0 s | 0 s | 0 s | 0 s | 0 s | 0 s | 0 s |
| Python environment | 77 s | 44 s | 37 s | 46 s | 44 s | 94 s | 93 s | 88 s | 86 s | 78 s | 70 s | 66 s | 52 s | 92 s | 87 s | 67 s | 75 s | 53 s | 31 s | 43 s | 45 s | 40 s |
| tests | 619 s, 296 passed | 260 s, 348 passed | 251 s, 374 passed | 330 s, 440 passed and 1 listed miss | 280 s, 443 passed and 1 listed miss | 629 s | 630 s, 530 passed | 681 s, 636 passed | 666 s, 637 passed | 602 s, 637 passed | 617 s, 773 passed | 621 s, 774 passed | 426 s, 774 passed | 747 s, 794 passed | 557 s, 794 passed | 526 s, 794 passed | 650 s, 794 passed | 414 s, 823 passed | 361 s, 866 passed | 462 s, 910 passed and 1 listed miss | 398 s, 913 passed and 1 listed miss | 472 s, 915 passed and 1 listed miss |
| CI sample | 1,251 s | 315 s | 215 s | 270 s | 243 s | 807 s | 632 s | 760 s | 630 s | 633 s | 528 s | 575 s | 417 s | 698 s | 499 s | 497 s | 484 s | 359 s | 278 s | 339 s | 293 s | 352 s |
| unseen points | 239 s, 44 points | 56 s, 44 points | 96 s, 60 points | 94 s, 60 points | 101 s, 60 points | 266 s, 61 points | 145 s, 61 points | 225 s, 61 points | 196 s, 61 points | 201 s, 61 points | 183 s, 61 points | 187 s, 61 points | 135 s, 61 points | 177 s, 61 points | 151 s, 61 points | 165 s, 61 points | 133 s, 61 points | 115 s, 61 points | 98 s, 61 points | 120 s, 61 points | 96 s, 61 points | 109 s, 61 points |
| margin | 3 s | 2 s | 2 s | 1 s | 1 s | 5 s | 5 s | 3 s | 6 s | 6 s | 3 s | 4 s | 3 s | 8 s | 2 s | 5 s | 3 s | 2 s | 2 s | 2 s | 2 s | 2 s |
| signoff, planted faults included | 327 s, six | 153 s, six | 172 s, six | 189 s, six | 146 s, seven | 363 s, eight | 316 s, eight | 397 s, nine | 354 s, nine | 328 s, nine | 290 s, ten | 386 s, ten | 245 s, ten | 555 s, ten | 230 s, ten | 325 s, ten | 284 s, ten | 229 s, ten | 300 s, eleven | 321 s, eleven | 295 s, eleven | 320 s, eleven |

The CI sample of run K19 took 124 s for the stress session, 259 s for the fresh tables with the clock-to-Q and capacitance sessions, and 237 s for the aged tables. Its 160 grid points took 5.63 trials a point on average and at most 16, and 4 of them were plateaus, all in hold of a falling D at a 320 ps D slew. Its tests took more than twice run K14's, and run K19 started while the unseen points of run S9 still ran on the other six cores for its first seven minutes.

Run K12 ran while run S8 kept the other six cores busy, and K10 and K14 on an otherwise idle machine.

In run K9's CI sample the stress session took 67 s, the fresh tables with the clock-to-Q and capacitance sessions 134 s, and the aged tables 102 s, at 5.33 trials a point. Signoff's faults check took 145 s of its 153 s. In run K7 the benches took 1,102 s, nearly all of them the constraint searches at 12.5 trials a point, and the faults check 312 s. Run K6, before the shift checks, took 33 minutes 36 seconds, and run K, before constraints, 3 minutes 59 seconds. Run D timed the suite of commit 10c87ae alone: 541 s, of which the zero-shift tests took 259 s for the two constraint tables and 139 s for the clock-to-Q rows.
