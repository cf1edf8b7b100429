* DFFASRHQNx1_ASAP7_75t_R recovery of a rising RESETN against the rising CLK, found by bisection
.include @MODELS@
.include @NETLIST@
.temp 25
.options chgtol=1e-18 rshunt=1e12 abstol=1e-10

* Edges and slews
.param vdd=0.7 prepare=150p fall=450p measured=1050p stop=1550p offset=0
.param rslew=20p cslew=40p rramp={rslew/0.8} cramp={cslew/0.8}
.csparam vdd={vdd} measured={measured} stop={stop}

* Supplies and inputs
VVDD VDD 0 PWL(0 0 20p {vdd})
VVSS VSS 0 0
VD D 0 PWL(0 0 20p {vdd})
VSETN SETN 0 PWL(0 0 20p {vdd})
VCLK CLK 0 PWL(0 0 {prepare-cramp/2} 0 {prepare+cramp/2} {vdd} {fall-cramp/2} {vdd} {fall+cramp/2} 0
+ {measured-cramp/2} 0 {measured+cramp/2} {vdd})
VRESETN RESETN 0 PWL(0 0 {measured-offset-rramp/2} 0 {measured-offset+rramp/2} {vdd})

* Cell and load
X1 @PORTS@ DFFASRHQNx1_ASAP7_75t_R
CLOAD QN 0 0.72f

.control
set num_threads=1
save v(clk) v(qn)
let half = vdd/2

* Reference run, RESETN 200 ps early at a 5 ps slew
alterparam offset = 200p
alterparam rslew = 5p
reset
tran 1p $&stop 0 1p uic
meas tran edge when v(clk)=$&half rise=2
meas tran delay trig v(clk) val=$&half rise=2 targ v(qn) val=$&half fall=last
let final = v(qn)[length(time) - 1]
if final >= half
  echo "the reference run left QN high"
  quit 1
end
let judge = edge + 1.1*delay
set judge = "$&judge"
echo "result delay = $&delay"
destroy
setplot const
alterparam rslew = 20p

* Bracket ends first, then halves
let failing = -100p
let passing = 100p
let trial = failing
let trials = 0
while 1
  * alterparam takes the offset as echoed, to six digits, and the bisection goes on from that value.
  let trial = $&trial
  alterparam offset = $&trial
  reset
  tran 1p $&stop 0 1p uic
  meas tran level find v(qn) at=$judge
  let final = v(qn)[length(time) - 1]
  set level = "$&level"
  set final = "$&final"
  destroy
  setplot const
  let trials = trials + 1
  * QN must be below half the supply by the guard band of 17.5 mV at the judging time.
  let margin = half - 0.0175 - $level
  let passed = (margin gt 0) & ($final lt half)
  echo "trial $&trials offset $&trial level $level final $final margin $&margin passed $&passed"
  if trials = 1
    if passed
      echo "the bracket's failing end passed"
      quit 1
    end
    let failing_margin = margin
    let trial = passing
  else
    if trials = 2
      if passed = 0
        echo "the bracket's passing end failed"
        quit 1
      end
      let passing_margin = margin
    else
      if passed
        let passing = trial
        let passing_margin = margin
      else
        let failing = trial
        let failing_margin = margin
      end
    end
    if passing - failing < 0.05p
      break
    end
    let trial = (failing + passing)/2
  end
end

* Linear between the last failing and passing trials
let recovery = failing + (passing - failing)*failing_margin/(failing_margin - passing_margin)
echo "result recovery = $&recovery"
echo "result trials = $&trials"
.endc
.end
