# toage

toage writes aged timing views of ASAP7 sequential cells. We simulate each cell in ngspice under a stated workload, turn each transistor's stress into a BTI threshold shift, write the shifts into a copy of the cell's netlist as DC gate sources, and characterise the copy like any fresh cell. The result is one Liberty library per corner, fresh and at each lifetime point, that OpenSTA and Yosys read, and a Verilog view of each cell at each corner with its timing in a specify block.

A flat derate is wrong for sequential cells because the master and slave latches of a flop see different stress under a given clock and data pattern. The per-device shifts carry that difference into clock-to-Q, setup and hold.

## Set-up and the two commands

On a fresh machine, from a clone of this repository:

| command | what it does |
|---|---|
| `make` | creates the virtual environment in `.venv` and runs the main job on `scenarios/sample.toml`, leaving the merged libraries in `build/lib/CORNER/` |
| `make test` | creates the same environment and runs the tests |

Both install the Python packages (numpy, scipy, pandas, matplotlib, liberty-parser and pytest) from PyPI. The machine must already have these tools.

| tool | used for |
|---|---|
| ngspice 45 with OSDI | every simulation |
| the ASAP7 kit in `$PDK_ROOT/asap7` (default `/opt/pdk`) | cell netlists, BSIM-CMG model cards and the OSDI binary |
| the kit's Liberty in `$FLOW_HOME/platforms/asap7/lib/NLDM` (default `/opt/orfs/flow`) | the structure of each cell, never its numbers |
| OpenSTA and Yosys | reading the written libraries in the tests |
| Icarus Verilog (`iverilog`, `vvp`) | compiling and simulating the Verilog views; `.ci/run` installs Debian's package where it is missing |
| `signoff` | the project's sign-off of the written libraries |

`signoff run signoff/ci.toml` judges the CI sample and `signoff run signoff/toage.toml` the sample scenario. Only its last line decides, and only SIGNOFF PASS is signed off. Items that are not built yet stand in `signoff/pending`, one row each with its reason.

## Cells

The design's seed cells are DFFHQNx1, DFFHQNx3, DHLx2, SDFHx1, DFFASRHQNx1, ICGx1 and the SL twin of DFFHQNx1. The kit has no cell called ASYNC_DFFHx1. Its only flop with asynchronous inputs is DFFASRHQNx1, so that cell stands in. This release characterises DFFHQNx1_ASAP7_75t_R, DFFHQNx3_ASAP7_75t_R, the scan flop SDFHx1_ASAP7_75t_R and the super-low-Vt twin DFFHQNx1_ASAP7_75t_SL, with clock-to-QN, setup and hold of every data input and pin capacitance. It also characterises the latch DHLx2_ASAP7_75t_R, transparent while CLK is high, with CLK to Q, D to Q, setup and hold of D against the falling clock and pin capacitance, and the clock gate ICGx1_ASAP7_75t_R with its three CLK to GCLK groups, setup and hold of ENA and SE against the rising clock and pin capacitance. The set/reset flop DFFASRHQNx1_ASAP7_75t_R comes with clock-to-QN, the preset and clear arcs of RESETN and SETN with every `when` group of the kit, setup and hold of D, recovery and removal of RESETN and SETN against the rising clock, and pin capacitance. `signoff/pending` lists the rest, among them the pulse-width arcs of all three and the set/reset flop's non_seq_setup and non_seq_hold arcs.

## Flow

| step | command | output |
|---|---|---|
| netlists | `toage netlists SCENARIO` | `build/netlists/CORNER/CELL.sp` |
| stress | `toage stress SCENARIO` | `build/stress/CELL.csv` |
| shifts and aged netlists | `toage age SCENARIO` | `build/stress/CELL.shifts.csv`, `build/netlists/PROCESS_LIFETIME/CELL.sp` |
| benches and per-cell Liberty | `toage lib SCENARIO` | `build/cells/CORNER/CELL.lib`, `CELL.constraints.csv` with each constraint point's trials, `CELL.constraint_tables.csv` with each table's most time points of a trial and worst midpoints, and `build/cost/lib.csv` with the build's core-seconds |
| merge | `make merge` | `build/lib/CORNER/toage_CORNER.lib` |
| Verilog views | `toage verilog SCENARIO`, `make views` | `build/verilog/CORNER/CELL.v` |
| views check | `toage views-check SCENARIO`, `make views-check` | a line for each fault and a summary on the terminal |
| unseen-point gate | `make unseen` | a table on the terminal, `build/unseen/unseen.csv` |
| margin of ageing | `make margin` | a table on the terminal, `build/margin/SCENARIO.csv` |
| cost benchmark | `make cost` | a table on the terminal, `build/cost/cost.csv` |
| moves against an earlier build | `toage --build NEW compare SCENARIO OLD` | a table on the terminal |

`toage run SCENARIO` does the first four steps and `make lib` adds the merge and the Verilog views. `toage compare` sets every value of the new build's per-cell libraries against the old build's table at the same index point, or interpolated there where the old table lacks it, and gives by table kind the largest move and how many move by more than 0.2 ps for a constraint or 0.1 % otherwise, the limits of a rebuild that should move nothing. Each command is `.venv/bin/python -m toage.cli --build build ...` when the environment is not activated.

### Netlists

Each cell's subcircuit and its extracted-net subcircuits come from the kit's `.sp`. Device lines are renamed from M to N, as ngspice needs for OSDI devices, and lose W, which BSIM-CMG does not take. An aged netlist moves every gate to a new node behind a DC source, +ΔVth on a PMOS and −ΔVth on an NMOS, so both devices weaken. Every device gets a source, zero or not.

### Stress

One ngspice session per cell runs the workload at the tt models, the stress temperature and the stress supply, with the cell's output loaded by 2.88 fF. The clock has the stated period and duty. D toggles with the data toggle probability, and every other input holds the level or toggles with the probability that `[workload.inputs]` gives it. The sample holds the scan flop and the clock gate in mission mode, with SE low, SI toggling as the data does, and the clock gate's enable ENA toggling with the data's probability too. The complement below makes ENA high in half the counted cycles, so the gate passes every other clock pulse on average, which stresses its latch in both states. An enable probability other than one half needs an explicit input sequence, which is not built yet. The latch sees the sample's clock duty of 0.5 and its data toggle of 0.5. Each random input changes in the middle of the clock's low phase with the stated toggle probability, drawn from the scenario's seed, and the drawn sequence is followed by its complement. The complement makes the long-term level of every random input one half, whatever the seed drew, so a device gated by the data sees the stated workload even at a low toggle probability. Eight settling cycles come first and are not counted, and the maximum time step is 10 ps.

An asynchronous set or reset takes `pulse` in `[workload.inputs]`, the probability that it is active in a cycle. The pin rests at its inactive level, the level at which the kit's `clear` or `preset` that names it is false, which is high for DFFASRHQNx1's SETN and RESETN. Each cycle is drawn from the scenario's seed as the toggle inputs are, and the pin changes in the middle of the clock's low phase, so cycles drawn in a row make one longer pulse. A pulse input has no complement, which would hold it active half the time. We draw it afresh for every cycle of the session, so its counted share of active cycles is the drawn share. The sample treats the set/reset flop as the counter's terminal-count flag, whose reset is asserted in about one cycle in fifty and whose set is tied off, so RESETN takes a pulse probability of 0.02 and SETN one of 0. A `pulse` on a pin that no cell names in a `clear` or `preset` is an error before any session runs.

A PMOS is stressed while V(gate) − V(source) < −vdd/2 and an NMOS while V(gate) − V(source) > vdd/2, the source being the higher channel terminal of a PMOS and the lower of an NMOS. The stress table holds each device's stress fraction, gate-high fraction and mean gate-source bias while stressed. The waveform file is deleted once the table is written, unless the reference test of the shift chain asks to keep it.

### Shift laws

| law | ΔVth | source |
|---|---|---|
| rd_h2 | A · (s·t)^(1/6) | the gate-level comparison paper, Section II-A, eq. (1), molecular hydrogen |
| rd_h | A · (s·t)^(1/4) | the same, atomic hydrogen |
| jedec | g0 · Vov^m · (s·t)^n | the NBTI extrapolation paper, Section III-C, eq. (1) |

s is the stress fraction and t the lifetime. The prefactor A holds the time-independent terms of eq. (1) and an Arrhenius factor exp(−Ea/(kB·T)) on the stress temperature, with Ea = 0.14 eV from the NBTI extrapolation paper, Section III-A. NBTI applies to PMOS and PBTI to NMOS, whose prefactor is a stated fraction of the NBTI one. A device never stressed does not shift.

The jedec law takes AC stress as the effective stress time s·t, as its paper does, and its prefactor g0 carries the same Arrhenius factor as A. The paper prints that factor as exp(Ea′/kB·T). With a positive activation energy the shift would then fall as the temperature rises, against the paper's own Arrhenius data in Section III-A, so we use exp(−Ea′/(kB·T)). The overdrive Vov is the device's mean |V(gate) − V(source)| while stressed, from the stress table, less the |Vth| of its flavour. A stressed device whose overdrive is not positive is an error that names it. The exponents are inputs in the scenario's `[model.jedec]` table, which a scenario needs only where nbti or pbti is jedec.

| key | meaning |
|---|---|
| time_exponent | n, about 0.2 for all four processes of the paper (Section III-B) |
| voltage_exponent | m, which the paper gives only in the inset of its Fig. 9, and our text copy of the paper lacks that inset, so we take no value from it |

The BSIM-CMG model cards hold no threshold parameter, so `toage/threshold.py` measures |Vth| of each flavour in ngspice by the paper's constant-current criterion (Section II). One fin of the flavour, with the kit netlist's width per fin and length, sits at |Vds| = 0.1 V under the tt models at the stress temperature, and its gate is swept from 0 to the stress supply in 1 mV steps. |Vth| is the |Vgs| at which |Id| first reaches 500 nA · W/L. The sessions are cached like the benches' ones, and a sweep that never reaches the criterion is an error. The ageing step measures only the flavours that a jedec law needs and prints each value. At the sample's stress condition, 125 °C and 0.7 V, the kit's flavours measured as below in run V of `doc/results.md`. `tests/test_threshold.py` reads rvt again with the Id–Vg sweep of the shift calculator below, which shares no code with toage, and requires the two readings to agree within 1 mV. In run V they differed by 0.0015 mV.

| flavour | nmos | pmos |
|---|---|---|
| rvt | 279.2 mV | 262.7 mV |
| lvt | 209.8 mV | 200.8 mV |
| slvt | 146.9 mV | 138.5 mV |

The NBTI prefactor belongs to the process, so we calibrate it once, with `make calibrate` on `scenarios/calibration.toml`: the most-stressed PMOS of DFFHQNx1 and DFFHQNx3 under the sample workload shifts 50 mV at ten years. The value and its calibration record are stored in that file, and every other scenario takes them from there through `calibrated_in`, so adding a cell to the sample does not move the model. A scenario that takes the prefactor must have the activation energy it was calibrated with. Where the calibrated scenario has a `[model.jedec]` table, as the sample has, `toage calibrate` also prints g0, calibrated on the same device with its overdrive, which the record keeps as `overdrive_V`. g0 holds only for the exponents it was calibrated with, so a scenario that takes it through `calibrated_in` must have the same `[model.jedec]` table as the scenario it names.

### Benches

Benches are SPICE deck templates in `toage/decks/`. The benches and the Liberty writer take each cell's kit structure from one object, read once per cell and process corner (`toage/kitcell.py`): its pins and their directions and functions, its arcs with their `when` conditions and index grids, its ff, latch or statetable group, the thresholds and templates, and the kit netlist's subcircuit. A clock-to-Q session covers one slew row of one arc of one cell at one corner and loops over the row's loads in its `.control` block, and a capacitance session covers one input pin. A pool of workers, one per core (`TOAGE_WORKERS` sets another count), runs the sessions, each in its own folder with one ngspice thread, and starts the longest first by an estimate of their time points, so that no core waits alone at the end. `toage lib` prints a line as each session ends, with the count done of the total, the session and its time. Results are cached in `build/cache/` under a hash of the rendered deck, the content of every included file, the OSDI binary and the ngspice version, so an unchanged session never runs twice.

| arc | method |
|---|---|
| CLK to Q or QN, rising_edge | a preparing clock edge, then the data pin rises and falls, each followed by a measured clock edge, in every side state, and the slowest state taken at each point |
| D to Q of the latch, CLK to GCLK of the clock gate, combinational and combinational_fall | the related pin rises and then falls, and the output's edge at each is measured, in every side state of the group, and the slowest state taken at each point and output edge |
| D to CLK of the latch, setup_falling and hold_falling | a search over D's offset from the falling clock edge, below |
| ENA or SE to CLK of the clock gate, setup_rising and hold_rising | a search over the enable's offset from the rising clock edge, judged on GCLK, below |
| D, SE or SI to CLK, setup_rising and hold_rising | a search over the data edge's offset from the clock edge, one short transient a trial, below |
| RESETN and SETN to QN of the set/reset flop, preset and clear | as the combinational arcs, with only the related pin's edges that move QN measured |
| RESETN or SETN to CLK, recovery_rising and removal_rising | a search over the offset of the pin's release from the clock edge, as for setup and hold |
| input pin capacitance | the pin pulses twice with the other inputs at every combination of levels; the charge that each edge of the second pulse draws, over the swing, gives the rise and fall capacitance, the largest over the combinations |

A cell with more data inputs than D, such as the scan flop with SE and SI, is benched in side states (`toage/states.py`). A side state names the input that the bench moves and the level at which it holds each other data input. We evaluate the ff group's `next_state` and the output's `function` for each state, so the captured value and the output's edge follow from the kit's own Liberty. A setup or hold group of the kit takes the states that its `when` allows and in which its pin decides what the clock edge captures. SE setup `when (D * !SI)`, for instance, holds D high and SI low, and the SE group without a `when` covers both states in which D and SI differ. Each state's table is searched on its own, a group without a `when` takes the larger value of its states at each point, and groups that share a state share its search. The clock-to-QN arc has no `when`, so its sessions cover every level of D, SE and SI between them, four for the scan flop, and at each point and output edge its delay is that of the slowest state, with the transition of the same state. `toage lib` prints how many points each state won.

The set/reset flop's ff group adds `clear` and `preset`. Clear forces the stored value low and preset high, and where both are active the kit's `clear_preset_var1` decides, which is low for DFFASRHQNx1, so SETN low clears QN even while RESETN is low. A clock edge stores nothing while either is active, so clock-to-QN takes the one state with SETN and RESETN high, and a setup, hold, recovery or removal group takes only the states in which no other input holds a clear or preset active. RESETN's recovery and removal thus hold D high and SETN high, where the released flop captures a 0 and QN falls, and SETN's hold D low and RESETN high. A preset or clear group takes every level of CLK, D and the other asynchronous pin that its `when` allows and in which the pin's fall or rise makes the group's edge of QN. Where QN already holds the level that the edge forces, as for RESETN's preset with SETN high, the other pin first forces the opposite level and is released while the pin is high. RESETN's rise then moves nothing and only its fall is measured. SETN's rise, with RESETN still low, presets QN and is measured but not taken. These preparing levels keep CLK where it is, since a level alone makes no clock edge. SETN's rise with RESETN low is a preset of QN, and its fall in the same state a clear, so those groups share their sessions.

The latch's and the clock gate's states come from their latch and statetable groups in the same way. The latch passes D to Q only while CLK is high, so its D to Q group has the one state CLK high. The clock gate's latch is open while CLK is low, and GCLK is CLK and the latched enable. Its groups follow the kit's three timing groups (R14).

| group of CLK to GCLK | side states of GCLK's rise | side states of GCLK's fall |
|---|---|---|
| combinational, no `when` | ENA=0,SE=1; ENA=1,SE=0; ENA=1,SE=1 | the same three, and ENA=0,SE=0 after ENA=0,SE=1 |
| combinational_fall `when (ENA) + (!ENA * SE)` | none | ENA=0,SE=1; ENA=1,SE=0; ENA=1,SE=1 |
| combinational_fall `when (!ENA * !SE)` | none | ENA=0,SE=0 after ENA=0,SE=1 |

With both enables held low GCLK never rises, so no steady state gives the fall that `(!ENA * !SE)` asks for. That state is prepared: the enables hold levels that store a 1 while CLK is low, the first such in pin order, and take the state's levels while CLK is high, so that CLK's fall ends a pulse with both enables low. The group without a `when` takes that state too, since it covers every state in which GCLK falls, and it is the slowest fall at every point of run S10 in `doc/results.md`. Groups that share a state share its sessions. A setup or hold group of ENA or SE takes the states in which that pin decides the latched value, which is SE low for ENA and ENA low for SE, with or without the group's `when`.

Inputs are straight ramps whose 10 to 90 % time is the index value. Delays are taken at 50 % and transitions from 10 to 90 %, as the kit's thresholds state. Every transient but a constraint trial starts with `uic`, because the kit's flops do not reach a DC operating point in ngspice, and clocks the cell into a known state. Five expected output transitions separate each measured edge from the last preparing edge, with the expected transition bounded by 20 ps plus 11 ps per fF, and a session whose measured transitions break that rule is an error. A breakpoint source holds the time step to a two-hundredth of a window after each measured clock edge, as long as the clock ramp and two expected transitions, and elsewhere the step may grow to a twentieth of the expected transition or 10 ps, whichever is less. Steps longer than 10 ps stop the transient at slow clock ramps and large loads, with a time step too small at the clock input's gate. Without the windows, the solver's own choice of steps moved results by more than the zero-shift bound, as `doc/results.md` records.

The bench decks set these ngspice options, for fresh and aged netlists alike.

| option | value | reason |
|---|---|---|
| chgtol | 1e-18 C | the default, 1e-14 C, exceeds the charge of an extracted gate node and stalls the step control |
| abstol | 1e-10 A | Newton's test of the current through each gate source, below |
| rshunt | 1e12 ohm | nodes left floating by the latches would stall the step control (every deck but the capacitance deck) |

Newton's iteration tests each node voltage against vntol, 1 µV, and each voltage source's current against abstol. An aged netlist has a voltage source in series with every gate, and its current is only the gate's charging current. At the default abstol of 1e-12 A that test asked a gate to settle to a few nanovolts between iterations, far tighter than any node is asked to settle, so Newton ran out of iterations, the step was cut and tried again, and an aged transient took more than 40 times as long as its fresh twin. At 1e-10 A the test asks no more of a gate than vntol asks of its node, and the aged netlists step as the fresh ones do. `doc/results.md` gives the cost and the moves of every table entry.

Every transient is bounded by a count of time points that ngspice enforces with `stop after`. A transient that reaches it is halted, and its session fails with an error that names the cell, corner, arc and grid point.

| deck | limit | the most measured, in the run of `doc/results.md` that is named |
|---|---|---|
| clock-to-Q | 12,000 points per transient | 5,892 (run B) |
| combinational | 12,000 points per transient | 3,591, the latch's D to Q at tt_10y (run S10) |
| constraint trial | 6,000 points per transient | see `doc/results.md`, Cost of the constraint tables |
| capacitance | 1,600 points per transient | 781 (run B) |
| stress | 3.3 points per maximum step of its length | 1.62 (run B) |

### Setup and hold

A constraint is the signed offset of the data edge from the clock edge, both at 50 %, positive where the data comes first for setup and where it comes after the clock for hold. Negative values come out as they are. Each trial is one transient from the cell's settled state, below, in which a preparing clock edge has stored the value that the measured clock edge must replace. For setup, the data makes the edge under test at the trial's offset before the measured edge. For hold, the data has already moved to the value that the measured edge must capture, and makes the edge under test at the offset after it. The output carries the lightest load of the cell's delay tables.

Every trial and reference run of a table starts from the settled state of its cell, corner and side state, because the aged cells hold slow nodes that five expected output transitions do not settle. The aged clock gate's disable setup at 20 ps of ENA and 160 ps of CLK read 34.0 to 34.5 ps after 0.33 ns of CLK low with ENA high, and 36.6 ps after 1 µs (G7, `doc/results.md`). One settling run a table (`toage/decks/settling.sp`) starts from `uic`, makes the preparing edges at 20 ps and then holds every input at its preparing level for 10 µs, with the step free to grow to 100 ns, and prints the voltage of the output and of every node inside the cell, those of the extracted nets included. Each trial sets those nodes with `.ic` and runs without `uic`, so that ngspice holds them while it solves the devices' own internal nodes, which no `.ic` can name, and then releases them. With `uic` those internal nodes would start at 0 V and pull their neighbours off by up to 0.45 V. The trial's sources start at the preparing levels, and its measured edges follow at once. A trial whose settling run lacks a node, or gives one as no number, is an error. The settling run is cached like any session and shared by every trial of the table, and costs about 0.2 s and 400 time points.

The settled state does not give the larger value at every check. Run I found that a short idle of 0.33 ns after the preparation gives the larger value at every hold and removal and at some setups, such as the SL twin's setup of a falling D (`doc/results.md`). So every trial also runs from that short idle, in one deck that prepares the cell from `uic`, and passes only where both starts pass. Hold and removal run from the short idle first, and setup and recovery from the settled state. The second start runs only where the first passes, and only below the least offset of the point at which it has already passed beyond the detection band, since above that offset it passes too. Each start has its own reference run.

Recovery and removal follow setup and hold, with the release of a clear or preset pin, its rise for DFFASRHQNx1, as the edge under test. A recovery trial holds the pin active from the start and releases it at the offset before the measured clock edge, which must then capture D. A removal trial holds the pin released through the preparing clock edge, so that the flop stores the opposite of what the pin forces, asserts it after that edge so that the output takes the forced level, and releases it at the offset after the measured clock edge. Recovery is positive where the release comes first and removal where it comes after the clock.

A reference run puts the data edge 200 ps from the clock edge on the safe side and measures clock-to-Q there. Only the reference run measures a crossing, and it must succeed. Every other trial is judged by the output's level at the reference clock-to-Q plus 10 % after the clock edge, and at the end of the transient. It passes when the output lies past half the supply towards the value that the flop must capture at the end, and beyond a guard band of 5 % of half the supply, 17.5 mV at 0.7 V, past it at the judging time. A trial whose output never switches is so a failing outcome and not an error. The guard band is explained with the search below.

The latch, the clock gate and a flop's removal need criteria of their own (R3), since at the latch's falling edge nothing switches, a clock gate's right answer is often no pulse at all, and a removal passes where the output does not move. Each is judged by measures that are defined whatever the output does.

Every margin is taken less the guard band, and a trial passes only where that margin is positive.

| check | a trial passes when | its margin before the guard band |
|---|---|---|
| flop setup, hold and recovery_rising | the output is 17.5 mV past half the supply towards the captured value at the reference clock-to-Q plus 10 %, and past half the supply at the end | the level past half the supply at the judging time |
| latch setup_falling | Q is 17.5 mV past half the supply towards the new value at the reference D-to-Q plus 10 % after the D edge, and past half the supply after CLK has fallen | the same |
| latch hold_falling, clock-gate disable setup and enable hold, flop removal_rising | the output's peak excursion from the level it must keep stays below 7.5 % of the supply, 52.5 mV at 0.7 V | 10 % of the supply less the peak excursion |
| clock-gate enable setup and disable hold | GCLK is 17.5 mV past half the supply at the reference CLK-to-GCLK plus 10 %, past half the supply when CLK starts to fall, and its pulse is as wide as the reference's within 10 % | the level past half the supply at the judging time |

A latch's settling run opens the latch with a preparing rise of CLK while D holds the level that Q must first show, and the trial's measured fall closes it. The latch's reference run has D 200 ps before the fall, where the latch is transparent, and measures D to Q from D's edge. D to Q follows D's slew, so the latch's setup takes a reference run at each point's own D slew. A clock-gate trial follows the flop's timeline, and CLK falls again two settling gaps after its measured rise, so that each trial holds one whole GCLK pulse. Its reference run measures CLK to GCLK and the pulse's width, the area under GCLK over the supply, which for straight edges is the width at half the supply. Enable names the enable's edge that turns the gate on, ENA rising, and disable the one that turns it off. A disable hold trial whose enable falls too soon after CLK rises truncates the pulse, and the width and level at CLK's fall catch it (second review case 1). The peak excursion is the highest level of an output that must stay low, or the supply less the lowest level of one that must stay high, from the first of the data edge and the measured clock edge to the end of the transient, two settling gaps after the last edge.

The glitch-judged margin is the bound less the excursion, and not the level past half the supply, because the latter crosses zero at the flip boundary. At a 320 ps CLK slew that lies 10.4 ps on the optimistic side of the glitch limit (G3), and at 20 ps of D and 40 ps of CLK a D edge 5 ps after CLK falls dips Q to 0.37 V and lets it come back, a pass by the level and a failure by the glitch bound. `tests/test_latch.py` runs that trial, and compares the hold of a rising D at that point with a hand-written deck, `tests/cases/latch_hold.sp`, which bisects on its own measure of Q's peak. The deck and our search judge the same bound, an excursion of 52.5 mV. The search, its interpolation, the guard band and the refinement decisions take these margins unchanged.

| rule | value |
|---|---|
| pushout allowed over the reference clock-to-Q | 10 % |
| data edge of the reference run | 200 ps from the clock edge, with a 5 ps data slew |
| reference runs | one for each clock slew of a table |
| start of a table's first point | 0 ps, first step 20 ps |
| start of every other fresh point | extrapolated from the points searched before it |
| start of an aged point | the fresh value plus the extrapolated shift |
| first step outwards | 2 ps for a fresh table's second point and an aged table's first, and otherwise twice the previous point's distance from its start, 0.5 to 20 ps |
| widening where every trial agrees | the step doubles, at most ten times |
| resolution | a failing and a passing trial less than 0.1 ps apart |
| trials of one point | at most 40 |

Each trial's margin is the output's level at the judging time, less half the supply, taken towards the value that the flop must capture. Near the constraint the margin moves smoothly with the offset over a picosecond or two, and beyond that it sits on a rail: on the failing side the output has not moved, and on the passing side it has settled. The search uses the margins to aim its trials. From the three trials nearest the crossing it takes the inverse quadratic, from two the secant, and from one a step along the slope that the neighbouring point's search ended with. Where no bracket exists yet, the next trial goes just past that estimate, or steps outwards by the first step, which doubles each time. An estimate more than four steps away, as nearly flat margins give, moves four steps and doubles the step as well. Inside a bracket the next two trials sit 0.09 ps apart around the estimate, so that where the estimate is right they close the bracket. Where the margins on one side sit on a rail, or the bracket has not halved in two trials, the search falls back to regula falsi kept off the ends, which halves a bracket whose ends sit on opposite rails. A point that exhausts its widenings or its trials is an error. The value is where the margin crosses zero, interpolated between the last failing and the last passing trial. Without that interpolation the value would jump by up to the resolution whenever a netlist moves the boundary across a trial, and an aged netlist with every shift zero could not reproduce the fresh table within 0.05 ps.

The search visits the grid row by row, every other row backwards, so that each point neighbours the one before it. Its start extrapolates on logarithmic slews, along the first row from the last three points of the row and below it from the last three points of its column, corrected by how far that extrapolation missed at the previous point of the row. Each aged table is searched from its fresh table as soon as that table's search ends, because ageing moves a constraint by up to 26 ps on the CI sample's grid while the shift from ageing varies smoothly over the table. The architecture starts each point from a bracket of ± 10 ps around its neighbour's value, widened at most four times, and an aged point from its fresh value alone. We start from one trial at the extrapolated value instead. On the fresh tables of run S6 it lay within 1 ps of the value at 355 of the 384 points after each table's first, and within 0.1 ps at 191 of them, and from there the margins close the bracket in two or three more trials. The first step of at least 0.5 ps, doubled ten times, reaches 511 ps, farther than the architecture's four doublings of ± 10 ps. One reference run at a 5 ps data slew serves every point of a clock slew. Run S5 ran the reference at every data slew of the sample's tables and their refinement midpoints, and at each clock slew the reference clock-to-Q varied by at most 0.204 ps, which moves the judging time by 0.224 ps.

#### The guard band

Where clock-to-Q hardly depends on when the data arrives, and sits close to the reference plus 10 % over a range of offsets, the margins stay within a few millivolts of zero there, and the criterion can have several crossings. At run P2's point, the SL twin's ten-year setup of a falling D at a 5 ps D slew and a 320 ps CLK slew, trials pass from −21 to −12 ps, fail by up to 1.4 mV around −9 ps and pass again from −6 ps, and the margins leave 17.5 mV only above −0.8 ps (run P3 in `doc/results.md`). Two starts gave −6.11 and −21.12 ps, and a reference 0.2 ps longer or shorter moved the value to −21.4 or −1.3 ps (G5). A trial therefore passes only where its margin exceeds a guard band, and the value of every point is the offset beyond which the margin exceeds the band for good. At a steep crossing that lies a fraction of a picosecond beyond the margin's zero, about the band over the margin's slope. A failing island, a hump that stays within the band and a slow single crossing all end at the band's exit, so the value depends neither on which side of zero a few millivolts fall nor on the start (H1, H2).

| rule | value |
|---|---|
| guard band | 5 % of half the supply, 17.5 mV at 0.7 V |
| detection band around the guard band's edge | 8 % of half the supply, 28 mV at 0.7 V |
| stretch within the detection band that sends a point to its own reference | more than 2 ps of offset |
| steps on the own reference | 2 ps each, at most 16 |

The search's trials run on the shared reference, and in run P3 a reference 0.204 ps longer or shorter moved every margin of P2's point by 10.2 to 10.6 mV. Where the margin rises slowly, that moves the exit by picoseconds. After the search closes its bracket, the trials around the crossing say whether the margin leaves the detection band within 2 ps on both sides together. The nearest trial beyond the band on each side, or else the margin's slope across the last bracket, bounds the stretch. A smooth crossing settles this from its own trials, so it costs no more trials than the crossing alone. Elsewhere the point runs a reference of its own at its own data slew and steps from the crossing towards the passing side on it, until two steps in a row pass and the steps have passed every trial of the search within the detection band. The exit is then closed to the resolution between the last failing step and the next. A hump that passes for a step, as at the SL twin's ten-year setup of a falling D at 9 ps of D and 290 ps of CLK, and a failing island below it are so passed over. A failing trial above a passing one on the shared reference sends the point to its own reference where both margins lie within the detection band, and is an error otherwise, the reference run included. An exit not reached within 16 steps is an error. `toage lib` counts the points that stepped onto their own reference in the grids and in the refinement checks, each cell's `constraints.csv` marks them in its `stepped` column, and each library's comment names them.

The first rule judged the margin at its zero and took the band's exit only where the margins stayed within the band over more than 2 ps. A crossing rising by less than about 17.5 mV a picosecond then moved up by 1 to 2.6 ps, so tables stepped wherever the rise rate crossed that value, and refinement could not close the step (G6).

Each trial is an ngspice session of its own, cached like every session, and the search that chooses the next offset runs in Python. The architecture puts the search in the deck's `.control` block. We keep it in Python because its rules are then tested directly, and because an ngspice session starts in about 0.05 s of one core, loading the kit netlist, the model card and the OSDI binary. One job covers one table and prints a line at each tenth of its points. A point that has a start of its own, a refinement midpoint or an unseen point, is a job by itself. A breakpoint source holds the step to 3 ps from the measured edges to the judging time, so that every trial and every netlist are stepped alike where the outcome is decided, and to 4 ps along each data ramp outside that window. Elsewhere the circuit rests or follows a clock edge, and the step may grow to 10 ps, the clock-to-Q bench's bound. Without the data ramps' breakpoints, a hold trial of the sample stopped with a time step too small while D made its 400 ps preparing move, and `tests/test_constraint.py` runs a trial whose edge under test takes as long. That took the CI sample's trials from 1,233 time points on average to 627 (runs C6 and C7), against a step held to a twentieth of the expected transition throughout.

### Grids

Delay and transition tables use the kit's 7 × 7 grid. `make` on the sample scenario writes the kit's full 7 × 7 constraint tables and refines them (R5). Along each axis in turn, the midpoint of every interval is checked at each index value of the other axis against the linear interpolation of its ends, within 2.5 % or 1 ps, whichever is larger. Where the searches of both ends ended with a margin slope of at least 28 mV/ps, at which the margin leaves the detection band within 1 ps of the crossing, a check first runs one trial at the interpolated value. Its margin over the lesser of the two slopes places the crossing, and where that lies within half the limit of the interpolation the midpoint is decided. Otherwise the check runs two trials, at the ends of the band of values that lie within the limit. Where the lower fails and the upper passes, both with margins beyond the detection band of 28 mV, the midpoint lies within the limit whatever the shared reference's error, and is decided. Otherwise the midpoint is searched in full from those trials. A midpoint beside a grid point that stepped onto its own reference runs its trials on its own reference from the start, since on the shared one a slow crossing may sit picoseconds from its exit and show no miss (H3). A midpoint misses where its value lies outside that band. A midpoint decided by two trials can take the upper trial's offset as its value, which is the band's end. The band's own test keeps it inside, where its miss as a share of the limit would read a rounding error above 1. Where the worst miss exceeds the limit, that midpoint joins the axis, its points are searched in full as the new row or column, and the two new halves are checked in turn. An axis takes at most four added points, and a refined table gets a template named by its size.

A timing group without a `when`, such as the scan flop's D setup, holds the largest value of the side states that its groups with a `when` refine one by one. Its refinement waits for theirs and checks the same midpoints of its own axes, but where every side state already holds a check at a midpoint, the group takes the answer from those checks and runs no trial. A state searched in full gives its exact value, and a decided one gives the band that the decision placed it in. The group takes the largest exact value where it lies at or above every other state's band. It decides a midpoint inside its own band where every state's band lies below the upper end of its own and one lies above the lower end. Any other check runs as before. Two groups of one side state, such as the clock gate's ENA setup with and without its `when` of `!SE`, refine once, and the later takes every check of the earlier. Each cell's `constraints.csv` marks a taken check in its `shared` column, with no trials of its own.

`toage lib` prints a line for each constraint table with the most time points of one trial and, where refined, the worst midpoint miss left on each axis, and each cell's `constraint_tables.csv` holds the same figures. A table that still misses after its four added points is left out of its library together with the rest of its timing group, and it must stand in the pending list as `plan:refinement:SCENARIO:CORNER:CELL:TABLE`, for instance `plan:refinement:sample:tt_10y:DFFHQNx3_ASAP7_75t_R:D_hold_rising_fall_constraint`, with its miss as the reason. A group's `when` is spelt out after the table's name, as in `SE_setup_rising_rise_constraint_when_D_and_not_SI`. `make lib` passes `--pending signoff/pending`. `toage lib` fails where such a table has no row, where a row of the scenario names a table that no longer misses, and where a table misses and no pending list was given.

The CI sample takes its constraint grid from `[constraints]` in `scenarios/ci.toml`. It is a fixed sub-grid of the kit's index values without refinement, 5, 40, 160 and 320 ps of D's slew on index_1 and the same with 80 ps added of CLK's slew on index_2. Hold of a falling D bends between CLK slews of 40 and 160 ps, and without 80 ps a randomly drawn point of that table missed the unseen-point gate by 2.06 ps, 1.03 times the bound. The architecture's 3 × 3 sub-grid of 5, 40 and 320 ps missed the unseen-point gate by up to 5.6 ps, as `doc/results.md` records, because setup and hold bend strongly between clock slews of 40 and 320 ps. The CI sample holds DFFHQNx1 alone. On this grid the SL twin's setup of a falling D missed the unseen-point gate under the first plateau rule, so `plan:ci:sl_twin` keeps it out.

### Unseen points

`make unseen` is our own accuracy gate on points that no table holds. `tests/cases/unseen_points.csv` lists off-grid points of every delay, transition and constraint table of the CI sample, some of them in the last interval of an axis. The constraint points of each table cover every interval of both axes, and four of the first seven of each table chose nothing about the grid or the method. A point that misses fails CI, and then the grid or the method changes, never the list. Until the table passes, the point's miss stands in the pending list as `plan:unseen:SCENARIO:CORNER:CELL:TABLE`, with the table named as for a refinement row, and `toage lib --pending` leaves that table's timing group out of the library and says so. A row that names a table the scenario does not build is an error. Once the table passes, the point joins the list and the row goes. Each point is simulated directly with the bench that made its table, and each table of the merged library is interpolated there as OpenSTA does, bilinearly within the interval that holds each coordinate. The worst error must be at most 5 % or 2 ps, whichever is larger, at every corner, or the command fails. `tests/cases/unseen_scan_points.csv` adds points of every setup and hold group of the scan flop that the first list does not reach, each group named by its `when` in a column of its own. `toage unseen scenarios/sample.toml tests/cases/unseen_scan_points.csv --cell SDFHx1_ASAP7_75t_R` runs it on the sample, outside CI, and `--cell` in general judges only the cells named. `tests/cases/unseen_latch_points.csv` and `tests/cases/unseen_clock_gate_points.csv` hold five points of every table of the latch and of the clock gate, written down before either cell's first sample build, and `tests/cases/unseen_set_reset_points.csv` five of every table of the set/reset flop, written down before its first sample build. A table that signoff's arcs check finds to miss stands in the pending list as `plan:arcs:SCENARIO:CORNER:CELL:TABLE`, and its group is left out in the same way until it passes.

### Cost

`make cost` runs the cost benchmark on the scenario's cells at tt. Each point of the clock-to-Q grid, and each input pin of the capacitance deck, runs as an ngspice session of its own on four netlists: fresh, every shift zero, the scenario's last lifetime, and 80 mV on every device. It prints each session's CPU time and each aged netlist's ratio to fresh, the cost of each whole 7 × 7 session as the sum over its points, and the most time points of one transient. `COST_ARGS="--point 320:46.08 --repeat 3"` picks the points and runs each session three times, keeping the least time. The stress and ageing steps run first where their outputs are missing.

`toage lib` prints the cost of its constraint searches: trials a point with the reference runs included, time points a trial and seconds of simulation a point, for the grids and for the refinement checks apart, and how many checks a group took from the groups of its side states. Each cell's `constraints.csv` holds these figures for every point. It ends with tables of the core-seconds of the sessions that ran, by part and by cell and by corner, which it also writes to `build/cost/lib.csv` and `build/cost/lib_corners.csv`.

| part | sessions |
|---|---|
| delay and transition | clock-to-Q, combinational, preset and clear sessions |
| capacitance | the capacitance session of each input |
| reference runs | shared reference runs, and a latch's reference at each point's data slew |
| grid trials | the trials of the grid searches |
| own references | the reference run at a point's own data slew, where it steps onto its own reference |
| refinement checks | the trials of refinement midpoints and of added index values |

Below the table stands the pool's idle time, its wall time times its workers less the busy core-seconds. A session from the bench cache counts nothing. One pool runs the whole build. Each state's fresh search is followed at once by its aged search, and each table's refinement starts when its own searches are done, so that no core waits for the slowest table of a phase. The heads of the longest chains start first, fresh searches before aged ones and aged ones before refinement rounds, and the delay and capacitance sessions fill the cores that the chains leave free. In run E3's first start, with refinement rounds first, the set/reset flop's fresh searches waited 18 minutes behind the other cells' refinement.

Run A3 rebuilt the sample from an empty bench cache in 156 minutes on eight workers, and `doc/results.md` gives its cost by cell and part.

### Liberty

The structure of each written cell comes from the kit's sequential Liberty through liberty-parser: header, units, thresholds, templates, pins, pg_pins, the ff, latch or statetable group, the clock gate's `clock_gating_integrated_cell` and pin attributes, functions and state functions, related_pin, timing_type, timing_sense and `when`. Each timing group of the kit that we bench is written with tables of its own, so the scan flop keeps its three setup groups of each data input. No kit table value, capacitance or power group is carried over, and neither is the kit's normalized driver waveform, so the tables stand for straight-ramp inputs. Each library's comment names the run that made it and states the benches' rules: the time steps, the deck options, the pushout, the bracket rules and the resolution of the constraint search.

### Verilog views

Each cell has a Verilog view at each corner, a module with the kit cell's ports in which a gate-level simulation behaves as the cell does and whose specify block holds the cell's timing. The function comes from the Liberty's ff, latch or statetable group and the pins' functions, so the set/reset flop resolves clear and preset together by its `clear_preset_var1`, and the clock gate's statetable becomes a `casez` over its inputs. The header names the corner and the point at which every value is taken. Delays are taken at an input slew of 20 ps and a load of 2.88 fF, and constraints at 20 ps on both pins, unless the scenario's `[views]` table gives `slew_ps` and `load_ff`. Each value is its table interpolated at that point as OpenSTA interpolates, with rise and fall apart.

| Liberty timing group | specify statement |
|---|---|
| rising_edge, falling_edge | `(posedge CLK => (QN +: ~D)) = (rise, fall)`, the data source being the next state or the latch's data |
| combinational | `(D +=> Q) = (rise, fall)`, with `+`, `-` or nothing by the timing_sense |
| combinational_rise, combinational_fall, preset, clear | an edge-sensitive path from the edge that the sense gives, to `1'b1` or `1'b0`, with the one value of its one table |
| setup_rising, hold_rising and their falling forms | `$setuphold` for each data edge, rise_constraint on `posedge` data and fall_constraint on `negedge` |
| recovery_rising, removal_rising | `$recrem` from the asynchronous pin's releasing edge to the clock edge |
| min_pulse_width | `$width` of each edge |

A `when` becomes `if (...)` on a path and `&&&` on both events of a check, through a wire of the module. A group without a `when` beside conditional ones becomes `ifnone` on a plain path. On an edge-sensitive path it stays unconditional, because Icarus Verilog refuses `ifnone` there. A setup whose hold the library leaves out, or the reverse, is written as `$setup` or `$hold` alone, and likewise `$recovery` and `$removal`. A timing group of any other type, such as non_seq_setup_rising, stops the writer with an error.

Negative hold, setup, recovery and removal limits are written as they are. A simulator applies them only with its negative-timing-check option, which VCS's user guide names `+neg_tchk` (without it VCS sets them to 0). Icarus Verilog 13, the simulator here, compiles the timing checks with `-gspecify` but does not run them, and prints "Timing checks are not supported" for each. `signoff/pending` holds that as `plan:tool:icarus_timing_checks`.

`toage views-check` reads each view back with a parser of its own and compares it with its per-cell Liberty. It fails where a timing group has no statement or a statement no group, where a value lies more than 0.01 ps from its table at the header's point, where the header's point is not the scenario's, where the header's corner is not the Liberty's, and where Icarus Verilog fails on the view or prints any message but that notice. CI runs it on the CI sample. signoff reads the views too, but it fills no `{corner}` in its `verilog` key, so both configurations give it the tt_fresh views (`plan:tool:verilog_per_corner`).

## Checks of the shift chain

### Reference test and shift calculator

`tests/test_shift_reference.py` runs the product from workload to aged netlist on a reference case, `tests/cases/reference.toml`: DFFHQNx1 at clock duty 0.3 and data toggle 0.1, with 64 counted cycles and their complement. It keeps the stress session's waveform and compares the DC source of every device in the aged netlists at one and ten years with `tests/shiftcalc.py`, under four pairs of NBTI and PBTI laws: rd_h2 and rd_h2, rd_h2 and rd_h, rd_h and rd_h2, and jedec and jedec. The calculator imports nothing from toage. It reads the waveform file, the scenario and the kit netlist itself, takes each device's stress from the waveform sampled at the middle of every 1 ps step, measures |Vth| with an Id–Vg sweep of its own, and finds each gate source in the netlist by its connections. The PBTI fraction of the case stays 0.5, so that PMOS and NMOS parameters differ.

The tolerance of each device follows from the two methods' resolution. The product integrates the piecewise-linear waveform exactly, while the calculator may misplace each start or end of stress by half a step and miss an interval shorter than a step, and the two |Vth| sweeps may differ by one 1 mV step. Each device's tolerance is the largest change of its law within those bounds, which came to 0.0005 to 0.49 mV in run R of `doc/results.md`.

The calculator also checks the waveform against the scenario, so that a fault in the stimulus writer shows even though both sides read the same waveform (R12).

| check | bound |
|---|---|
| CLK-high share of the counted window | within 0.002 of the clock duty, one grid step per edge |
| D toggles in the drawn cycles | within the Binomial(cycles, data_toggle) interval that leaves at most 1e-6 on each side |
| the second half of the window | the complement of the first at the end of every cycle |

`tests/test_duty_trend.py` runs the same chain at clock duty 0.3 and 0.7. The PMOS gated by CLK must shift less at 0.7, where its gate is high for longer, and the NMOS gated by CLK must shift more (R8).

### Planted faults

Each fault is a patch in `tests/faults/` that `signoff run signoff/ci.toml` applies to a copy of the project, where the named test must fail with the message given.

| fault | patch | test | message |
|---|---|---|---|
| NBTI applied to NMOS and PBTI to PMOS | nbti_on_nmos.patch | reference | out of tolerance |
| the stress fraction complemented in the extractor | duty_complement_extractor.patch | reference, and the duty trend | out of tolerance, where it should |
| the clock duty complemented in the stimulus writer | duty_complement_stimulus.patch | reference | out of tolerance |
| the exponents 1/6 and 1/4 swapped | exponent_swap.patch | reference | out of tolerance |
| each shift placed on the other transistor of its series stack | stack_swap.patch | reference | out of tolerance |
| a setup or hold group's side states that ignore its `when` | when_ignored.patch | side states | `FAILED tests/test_states.py::test_a_when_sets_the_side_inputs_as_it_states` |
| a search that keeps its crossing on the shared reference and never steps onto its own | plateau_ignored.patch | synthetic plateau margins | `FAILED tests/test_constraint.py::test_a_plateau_takes_its_exit_from_the_guard_band_from_any_start` |
| a glitch-judged check that takes the level past half the supply at the end as its margin | glitch_by_level.patch | the latch hold trial that dips and comes back | `FAILED tests/test_latch.py::test_a_latch_hold_dip_that_recovers_fails_by_its_glitch` |
| a flop's removal judged as a capture | removal_by_capture.patch | the set/reset flop's criteria | `FAILED tests/test_set_reset.py::test_recovery_captures_and_removal_keeps_the_forced_level` |

The reference case holds the stack M16 and M17 of DFFHQNx1, whose stress fractions lie about 0.35 apart, so a swapped stack shows.

### Margin of ageing

An aged library is only worth checking against ngspice if ageing moves each arc by more than the check's tolerance could hide. `toage margin` compares the fresh and aged libraries of a scenario at every index point that both tables hold. A point's margin is its move divided by twice the arcs check's tolerance, 2 × max(5 % of the fresh value, 2 ps), and an arc's margin is the median over its points. The report also gives each arc's least point and how many points are short. We take the median because ageing moves setup and hold one way at some slews and the other way at others, so every constraint table has points that hardly move, whatever the sample. An arc whose margin is at most 1 is short, and `--pending signoff/pending` requires a row `plan:margin:SCENARIO:CORNER:CELL:ARC` for each short arc and no row for any other. With the pending list, a timing group that a refinement or unseen-point row leaves out of either library is not compared, and the report names it. `toage unseen --pending` judges none of their points and names each, and `toage ratios` marks a table that one of the two libraries lacks.

The sample's workload and PBTI fraction were chosen by a trial (R9). `make margin-trial` runs DFFHQNx1 under each scenario of `scenarios/margin/`, at clock duty 0.3 with data toggle 0.1 and at clock duty 0.5 with data toggle 0.5, each with PBTI fractions of 0.5, 0.75 and 1.0, and each with the NBTI prefactor calibrated on its own workload. The trial keeps the 7 × 7 delay grid and takes a 4 × 4 constraint grid of 5, 40, 160 and 320 ps, the CI sample's at the time. The sample takes the trial with the largest least margin, clock duty 0.5, data toggle 0.5 and a PBTI fraction of 1.0. `doc/results.md` gives the trial's table.

## Scenarios

A scenario is a TOML file. `scenarios/sample.toml` is the default of `make` and `scenarios/ci.toml` is the fixed CI sample.

| key | meaning |
|---|---|
| cells | kit cell names |
| processes, lifetimes | process corners and lifetime points, giving corners such as `tt_fresh` and `tt_10y` |
| stress.temp, stress.vdd, stress.load_ff | junction temperature (°C), supply (V) and output load (fF) during the lifetime |
| stress.max_step_ps, stress.settling_cycles | time step and uncounted cycles of the stress session |
| workload.clock_period_ns, workload.clock_duty | the stress clock |
| workload.data_toggle, workload.cycles, workload.seed | probability that D changes in a cycle, cycles drawn, and the seed |
| workload.inputs | a `level`, `toggle` or `pulse` for each input other than CLK and D; a cell's input with none, or an input that no cell has, is an error before any session runs |
| model.nbti, model.pbti | law of each polarity |
| model.pbti_fraction, model.activation_energy_ev | PBTI prefactor as a fraction of the NBTI one, and Ea |
| model.jedec | time_exponent and voltage_exponent of the jedec law |
| model.prefactor, model.calibration | the calibrated NBTI prefactor of each law and its record (`scenarios/calibration.toml` only) |
| model.calibrated_in | the scenario whose prefactor this one reuses |
| constraints.slews_ps | a sub-grid of the kit's constraint index values, used on both axes unless the next key gives index_2 its own; the kit's grid if absent |
| constraints.related_pin_slews_ps | the related pin's own sub-grid (index_2), in place of slews_ps on that axis |
| constraints.refine | midpoint refinement of the constraint tables; true if absent |
| views.slew_ps, views.load_ff | the input slew (ps) and load (fF) of the Verilog views' specify values, whose defaults the section on the views gives |

## CI

`.ci/run` installs what it needs, runs `make test`, builds the CI sample with `make lib SCENARIO=scenarios/ci.toml`, runs the views check, the unseen-point gate and the margin report with its pending rows on it, prints `signoff/pending` and runs `signoff run signoff/ci.toml` whole, planted faults included. It prints the time of each step. The committed samples in `liberty/` are the CI sample's libraries (`make samples`), and signoff's rebuilt check compares them with the ones CI has just built. Results and the runs that made them are in `doc/results.md`, and the design review's findings with what covers each are in `doc/design_review.rst`.
