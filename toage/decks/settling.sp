* toage settling run: @CELL@ @DATA@ to @RELATED@ @CHECK@ @DATA_EDGE@ with @STATE@, @CORNER@
.include @MODELS@
.include @NETLIST@
.temp @TEMP@
* The options of the clock-to-Q bench, for the reasons given there.
.options chgtol=1e-18 rshunt=1e12 abstol=1e-10

* The preparation of the trials of one table: the preparing edges bring the cell to the levels that every input
* holds just before a trial's measured edges, and the inputs then hold them for @IDLE@, so that every slow node
* of the cell settles. Every other input holds the level of the side state.
.param vdd=@VDD@
VVDD VDD 0 PWL(0 0 20p {vdd})
VVSS VSS 0 0
V@RELATED@ @RELATED@ 0 PWL(@CLOCK_WAVE@)
V@DATA@ @DATA@ 0 PWL(@DATA_WAVE@)
@SIDES@
X1 @PORTS@ @CELL@
CLOAD @PIN@ 0 @LOAD@f

* Breakpoints through the preparing edges and one settling gap after them. The step may then grow over the idle.
VGRID GRID 0 PWL(
@GRID@
+ )
RGRID GRID 0 1k

.control
set num_threads=1
* A transient that reaches this many time points is halted, and the session fails.
stop after @POINT_LIMIT@
tran @STEP@ @STOP@ 0 @MAX_STEP@ uic
let points = length(time)
echo "result points:settle = $&points"
* The voltage of every node that a trial starts from, at the end of the idle.
let last = length(time) - 1
@FINALS@
.endc
.end
