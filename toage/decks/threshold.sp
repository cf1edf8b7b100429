* toage threshold: @MODEL@ at @TEMP@ C
.include @MODELS@
.temp @TEMP@

* One fin with source and bulk at ground and the drain at @DRAIN@ V; the gate sweeps from 0 to the supply.
VD D 0 @DRAIN@
VG G 0 0
N1 D G 0 0 @MODEL@ L=@LENGTH@ nfin=1

.control
set num_threads=1
dc VG 0 @STOP@ @STEP@
let current = abs(i(VD))
* The first crossing of the criterion, interpolated between sweep points; a sweep without one fails the session.
meas dc gate when current=@CRITERION@
let threshold = abs(gate)
echo "result threshold = $&threshold"
.endc
.end
