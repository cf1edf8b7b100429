* toage bench: @CELL@ @PIN@ capacitance, @CORNER@
.include @MODELS@
.include @NETLIST@
.temp @TEMP@
* The charge and current tolerances are the clock-to-Q bench's, for the reasons given there.
.options chgtol=1e-18 abstol=1e-10

* The pin under test pulses twice; the second pulse is measured, the first sets the cell's state. Each other
* input is held at each of its levels in turn.
.param vdd=@VDD@ ramp=@RAMP@ @SIDE_PARAMETERS@
VVDD VDD 0 PWL(0 0 20p {vdd})
VVSS VSS 0 0
V@PIN@ @PIN@ 0 PWL(0 0 @T1@ 0 {@T1@+ramp} {vdd} @T2@ {vdd} {@T2@+ramp} 0 @T3@ 0 {@T3@+ramp} {vdd} @T4@ {vdd} {@T4@+ramp} 0)
@SIDES@
X1 @PORTS@ @CELL@
@LOADS@

.control
set num_threads=1
@SIDE_LEVELS@
foreach state @STATES@
@SET_SIDES@
  reset
  * A transient that reaches this many time points is halted, and the session fails. reset clears the limit.
  stop after @POINT_LIMIT@
  tran @MAX_STEP@ @STOP@ 0 @MAX_STEP@ uic
  let points = length(time)
  echo "result points:$state = $&points"
  * All the charge that each edge draws, until the next edge; the source's current is negative while it charges
  * the pin.
  meas tran charge_rise integ i(V@PIN@) from=@T3@ to=@T4@
  meas tran charge_fall integ i(V@PIN@) from=@T4@ to=@STOP@
  let rise = -charge_rise/@VDD@
  let fall = charge_fall/@VDD@
  echo "result rise:$state = $&rise"
  echo "result fall:$state = $&fall"
end
.endc
.end
