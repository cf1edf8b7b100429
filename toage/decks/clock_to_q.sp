* toage bench: @CELL@ @RELATED@ to @PIN@ rising_edge, @DATA@ moving with @STATE@, @CORNER@
.include @MODELS@
.include @NETLIST@
.temp @TEMP@
* The default charge tolerance, 1e-14 C, exceeds the charge of a gate node here; with it the step control
* stalls on the extracted gate nets. The current through an aged netlist's gate source is a gate's charging
* current, and Newton's test of it at the default 1e-12 A asks a 0.1 fF gate stepped at 0.3 ps to settle to
* 1.5 nV; at 1e-10 A it asks 0.15 uV, still below the 1 uV that vntol asks of every node.
.options chgtol=1e-18 rshunt=1e12 abstol=1e-10

* The first clock edge prepares the cell with the data pin low. It then rises and falls, each time followed by
* a measured clock edge, while every other input holds the level of the side state.
.param vdd=@VDD@ ramp=10p dramp=@DATA_RAMP@ load=1f
.param t1=1n t2=2n t3=3n t4=4n t5=5n t6=6n t7=7n
VVDD VDD 0 PWL(0 0 20p {vdd})
VVSS VSS 0 0
V@RELATED@ @RELATED@ 0 PWL(0 0 {t1} 0 {t1+ramp} {vdd} {t2} {vdd} {t2+ramp} 0 {t4} 0 {t4+ramp} {vdd} {t5} {vdd} {t5+ramp} 0 {t7} 0 {t7+ramp} {vdd})
V@DATA@ @DATA@ 0 PWL(0 0 {t3} 0 {t3+dramp} {vdd} {t6} {vdd} {t6+dramp} 0)
@SIDES@
X1 @PORTS@ @CELL@
CLOAD @PIN@ 0 {load}

* Breakpoints every window/@WINDOW_POINTS@ from each measured clock edge until its output transition is over. They
* hold the time step there to a fixed share of the edge, whatever the netlist, so fresh and aged netlists are
* stepped alike; elsewhere the step may grow.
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
    * Straight ramps whose 10 to 90 % time is the slew.
    let ramp = slews[i]/0.8
    * Settling: @SETTLING@ expected output transitions between edges (R15).
    let expected = @TRANSITION_BASE@ + @TRANSITION_PER_FARAD@*loads[j]
    let gap = @SETTLING@*expected
    let t1 = gap
    let t2 = t1 + ramp + gap
    let t3 = t2 + ramp + gap
    let t4 = t3 + @DATA_RAMP@ + gap
    let t5 = t4 + ramp + gap
    let t6 = t5 + ramp + gap
    let t7 = t6 + @DATA_RAMP@ + gap
    let stop = t7 + ramp + gap
    let window = ramp + 2*expected
    let step = min(expected/@STEPS_PER_TRANSITION@, @MAX_STEP@)
    let load = loads[j]
    alterparam ramp = $&ramp
    alterparam load = $&load
    alterparam t1 = $&t1
    alterparam t2 = $&t2
    alterparam t3 = $&t3
    alterparam t4 = $&t4
    alterparam t5 = $&t5
    alterparam t6 = $&t6
    alterparam t7 = $&t7
    alterparam window = $&window
    reset
    * A transient that reaches this many time points is halted, and the session fails. reset clears the limit.
    stop after @POINT_LIMIT@
    save v(@RELATED@) v(@PIN@)
    tran $&step $&stop 0 $&step uic
    let points = length(time)
    echo "result points:$&i:$&j = $&points"
    meas tran d1 trig v(@RELATED@) val=$&half rise=1 td=$&t4 targ v(@PIN@) val=$&half @EDGE1@=1 td=$&t4
    meas tran s1 trig v(@PIN@) val=@TRIG1@ @EDGE1@=1 td=$&t4 targ v(@PIN@) val=@TARG1@ @EDGE1@=1 td=$&t4
    meas tran d2 trig v(@RELATED@) val=$&half rise=1 td=$&t7 targ v(@PIN@) val=$&half @EDGE2@=1 td=$&t7
    meas tran s2 trig v(@PIN@) val=@TRIG2@ @EDGE2@=1 td=$&t7 targ v(@PIN@) val=@TARG2@ @EDGE2@=1 td=$&t7
    echo "result delay1:$&i:$&j = $&d1"
    echo "result slew1:$&i:$&j = $&s1"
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
