* DHLx2_ASAP7_75t_R hold of a rising D against the falling CLK, found by bisection
.include @MODELS@
.include @NETLIST@
.temp 25
.options chgtol=1e-18 rshunt=1e12 abstol=1e-10

* Edges and slews
.param vdd=0.7 prepare=150p measured=450p offset=0
.param dslew=20p cslew=40p dramp={dslew/0.8} cramp={cslew/0.8}
.csparam measured={measured} dramp={dramp} cramp={cramp}

* Supplies and inputs
VVDD VDD 0 PWL(0 0 20p {vdd})
VVSS VSS 0 0
VCLK CLK 0 PWL(0 0 {prepare-cramp/2} 0 {prepare+cramp/2} {vdd} {measured-cramp/2} {vdd} {measured+cramp/2} 0)
VD D 0 PWL(0 0 {measured+offset-dramp/2} 0 {measured+offset+dramp/2} {vdd})

* Cell and load
X1 @PORTS@ DHLx2_ASAP7_75t_R
CLOAD Q 0 1.44f

.control
set num_threads=1
save v(q)

* Bracket ends first, then halves
let failing = -60p
let passing = 60p
let trial = failing
let trials = 0
while 1
  * alterparam takes the offset as echoed, to six digits, and the bisection goes on from that value.
  let trial = $&trial
  alterparam offset = $&trial
  * The window opens with whichever ramp starts first.
  let start = measured - cramp/2
  if trial - dramp/2 < -cramp/2
    let start = measured + trial - dramp/2
  end
  set start = "$&start"
  reset
  tran 1p 850p 0 1p uic
  meas tran peak max v(q) from=$start to=850p
  set peak = "$&peak"
  destroy
  setplot const
  let trials = trials + 1
  * The glitch bound of 10 % of the supply less the guard band of 17.5 mV: 52.5 mV.
  let margin = 0.0525 - $peak
  echo "trial $&trials offset $&trial peak $peak margin $&margin"
  if trials = 1
    if margin > 0
      echo "the bracket's failing end passed"
      quit 1
    end
    let failing_margin = margin
    let trial = passing
  else
    if trials = 2
      if margin <= 0
        echo "the bracket's passing end failed"
        quit 1
      end
      let passing_margin = margin
    else
      if margin > 0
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
let hold = failing + (passing - failing)*failing_margin/(failing_margin - passing_margin)
echo "result hold = $&hold"
echo "result trials = $&trials"
.endc
.end
