* comparator_offset: systematic input offset of the comparator by bisection over single decisions

.include @HEADER@
.include @NETLIST@

.control
set num_threads=1
set numdgt=12
* Sixteen halvings of 100 mV leave a bracket of 1.5 uV.
set halvings = 16
.endc
.include @ROOT@/benches/comparator_offset.inc

.control
let offset_low = low
let offset_high = high
print bracketed offset_low offset_high
.endc
.end
