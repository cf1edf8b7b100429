* toage bench: @CELL@ @DATA@ to @RELATED@ @CHECK@ @DATA_EDGE@ trial at @OFFSET@ with @STATE@, @CORNER@
.include @MODELS@
.include @NETLIST@
.temp @TEMP@
* The options of the clock-to-Q bench, for the reasons given there.
.options chgtol=1e-18 rshunt=1e12 abstol=1e-10

* A latch or clock gate: the cell starts from its settled state, in which the output shows its first value, and
* the data edge under test lies @OFFSET@ from the measured clock edge, on the side that the check names. Every
* other input holds the level of the side state.
.param vdd=@VDD@
VVDD VDD 0 @SUPPLY@
VVSS VSS 0 0
V@RELATED@ @RELATED@ 0 PWL(@CLOCK_WAVE@)
V@DATA@ @DATA@ 0 PWL(@DATA_WAVE@)
@SIDES@
X1 @PORTS@ @CELL@
CLOAD @PIN@ 0 @LOAD@f

* Breakpoints along each data ramp and over the window in which the outcome is decided.
VGRID GRID 0 PWL(
@GRID@
+ )
RGRID GRID 0 1k

* The cell's start.
@START@

.control
set num_threads=1
* A transient that reaches this many time points is halted, and the session fails.
stop after @POINT_LIMIT@
save v(@RELATED@) v(@DATA@) v(@PIN@)
tran @STEP@ @STOP@ 0 @MAX_STEP@ @UIC@
let points = length(time)
echo "result points:trial = $&points"
* Every measure is defined whatever the output does, so a trial whose output never switches is an outcome:
* the level at the judging time, at the end and at the start of the clock's measured fall, the extremes from
* the first measured edge on, and the area under the output from the measured clock edge.
meas tran judged find v(@PIN@) at=@JUDGE@
meas tran held find v(@PIN@) at=@HELD_AT@
meas tran highest max v(@PIN@) from=@WINDOW@ to=@STOP@
meas tran lowest min v(@PIN@) from=@WINDOW@ to=@STOP@
meas tran area integ v(@PIN@) from=@CLOCK_START@ to=@STOP@
let final = v(@PIN@)[length(time) - 1]
echo "result judged = $&judged"
echo "result held = $&held"
echo "result highest = $&highest"
echo "result lowest = $&lowest"
echo "result area = $&area"
echo "result final = $&final"
* Only the reference run, with the data edge far from the clock edge, measures the delay that the trials are
* judged by.
if @REFERENCE@
  meas tran delay trig v(@FROM@) val=@HALF@ @FROM_EDGE@=1 td=@FROM_START@ targ v(@PIN@) val=@HALF@ @OUTPUT_EDGE@=1 td=@FROM_START@
  echo "result delay = $&delay"
end
.endc
.end
