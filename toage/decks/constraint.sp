* toage bench: @CELL@ @DATA@ to @RELATED@ @CHECK@ @DATA_EDGE@ trial at @OFFSET@ with @STATE@, @CORNER@
.include @MODELS@
.include @NETLIST@
.temp @TEMP@
* The options of the clock-to-Q bench, for the reasons given there.
.options chgtol=1e-18 rshunt=1e12 abstol=1e-10

* The cell starts from its settled state, which holds the value that the measured edge must replace, with every
* input at its preparing level. The data edge under test lies @OFFSET@ from the measured clock edge, on the side
* that the check names. Every other input holds the level of the side state.
.param vdd=@VDD@
VVDD VDD 0 @SUPPLY@
VVSS VSS 0 0
V@RELATED@ @RELATED@ 0 PWL(@CLOCK_WAVE@)
V@DATA@ @DATA@ 0 PWL(@DATA_WAVE@)
@SIDES@
X1 @PORTS@ @CELL@
CLOAD @PIN@ 0 @LOAD@f

* Breakpoints along each data ramp and from the measured edges to the judging time, so that every trial is
* stepped alike there. Elsewhere the circuit rests or follows a clock edge, and the step may grow.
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
save v(@RELATED@) v(@PIN@)
tran @STEP@ @STOP@ 0 @MAX_STEP@ @UIC@
let points = length(time)
echo "result points:trial = $&points"
* The output's level at the judging time and at the end decides the trial, so a trial whose output never
* switches is an outcome and not a failed measure.
meas tran judged find v(@PIN@) at=@JUDGE@
let final = v(@PIN@)[length(time) - 1]
echo "result judged = $&judged"
echo "result final = $&final"
* Only the reference run, with the data edge far from the clock edge, measures clock-to-Q.
if @REFERENCE@
  meas tran delay trig v(@RELATED@) val=@HALF@ rise=1 td=@CLOCK_START@ targ v(@PIN@) val=@HALF@ @OUTPUT_EDGE@=1 td=@CLOCK_START@
  echo "result delay = $&delay"
end
.endc
.end
