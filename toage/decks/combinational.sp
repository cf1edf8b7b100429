* toage bench: @CELL@ @RELATED@ to @PIN@ combinational with @STATE@, @CORNER@
.include @MODELS@
.include @NETLIST@
.temp @TEMP@
* The options of the clock-to-Q bench, for the reasons given there.
.options chgtol=1e-18 rshunt=1e12 abstol=1e-10

* The related pin rises at t1 and falls at t2, and each edge is measured. Every other input holds the level of
* the side state, or of its preparing levels until ts, while the related pin is high.
.param vdd=@VDD@ ramp=10p sramp=@SIDE_RAMP@ load=1f
.param t1=1n ts=2n t2=3n
VVDD VDD 0 PWL(0 0 20p {vdd})
VVSS VSS 0 0
V@RELATED@ @RELATED@ 0 PWL(0 0 {t1} 0 {t1+ramp} {vdd} {t2} {vdd} {t2+ramp} 0)
@SIDES@
X1 @PORTS@ @CELL@
CLOAD @PIN@ 0 {load}

* Breakpoints every window/@WINDOW_POINTS@ from each measured edge until its output transition is over, as in the
* clock-to-Q bench.
.param window=100p
VGRID GRID 0 PWL(
@GRID@
+ )
RGRID GRID 0 1k

.control
set num_threads=1
* ngspice takes a one-element vector for a scalar that can't be indexed, so each list ends with a spare entry.
compose slews values @SLEWS@
compose loads values @LOADS@
let half = @VDD@/2
let i = 0
while i < length(slews) - 1
  let j = 0
  while j < length(loads) - 1
    let ramp = slews[i]/0.8
    * Settling: @SETTLING@ expected output transitions between edges (R15).
    let expected = @TRANSITION_BASE@ + @TRANSITION_PER_FARAD@*loads[j]
    let gap = @SETTLING@*expected
    let t1 = gap
    let ts = t1 + ramp + gap
    let t2 = ts + @SIDE_RAMP@ + gap
    let stop = t2 + ramp + gap
    let window = ramp + 2*expected
    let step = min(expected/@STEPS_PER_TRANSITION@, @MAX_STEP@)
    let load = loads[j]
    alterparam ramp = $&ramp
    alterparam load = $&load
    alterparam t1 = $&t1
    alterparam ts = $&ts
    alterparam t2 = $&t2
    alterparam window = $&window
    reset
    * A transient that reaches this many time points is halted, and the session fails. reset clears the limit.
    stop after @POINT_LIMIT@
    save v(@RELATED@) v(@PIN@)
    tran $&step $&stop 0 $&step uic
    let points = length(time)
    echo "result points:$&i:$&j = $&points"
@FIRST_MEASURES@
    meas tran d2 trig v(@RELATED@) val=$&half fall=1 td=$&t2 targ v(@PIN@) val=$&half @EDGE2@=1 td=$&t2
    meas tran s2 trig v(@PIN@) val=@TRIG2@ @EDGE2@=1 td=$&t2 targ v(@PIN@) val=@TARG2@ @EDGE2@=1 td=$&t2
@FIRST_RESULTS@
    echo "result delay2:$&i:$&j = $&d2"
    echo "result slew2:$&i:$&j = $&s2"
    echo "result gap:$&i:$&j = $&gap"
    * Each point's plot is dropped, or the session slows as they pile up.
    destroy all
    let j = j + 1
  end
  let i = i + 1
end
.endc
.end
