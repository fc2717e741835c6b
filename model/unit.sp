* model unit: current spread of the trim DAC's unit device

* The bench types out the units, each drawing its own mismatch, with its drain at
* source_v (the trim cell's source node at code 32) and its gate on the bias cell's
* trim diode, as in the DAC.

vsup vdd 0 {vdd}
iibias vdd ibias 20u
vpd pd 0 0
xbias vdd 0 pd ibias vbn vbn_trim vcas bias
vsource src 0 {source_v}
.end
