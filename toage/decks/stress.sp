* toage stress session: @CELL@ under its workload
.include @MODELS@
.include @NETLIST@
.temp @TEMP@
* The default charge tolerance, 1e-14 C, exceeds the charge of a gate node here.
.options chgtol=1e-18

VVDD VDD 0 PWL(0 0 20p @VDD@)
VVSS VSS 0 0
@SOURCES@
X1 @PORTS@ @CELL@
@LOADS@

.control
set num_threads=1
set filetype=binary
save @SAVES@
stop after @POINT_LIMIT@
tran 1p @STOP@ 0 @MAXSTEP@ uic
let points = length(time)
echo "result points:0 = $&points"
write stress.raw
.endc
.end
