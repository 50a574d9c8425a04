* cumdelay static output levels {{seeds}}, {{cell}} at {{corner}}
.option scale=1e-6 gmin=1e-18 method=gear reltol=1e-3 chgtol=1e-16
{{draw_note}}
.lib "{{models}}" {{section}}
.include "{{netlist}}"
.temp {{temp}}

* supplies and static inputs
vpwr vpwr 0 {{vdd}}
vgnd vgnd 0 0
{{sources}}

* one instance of the cell, outputs unloaded
x1 {{connections}} {{subckt}}

* each sample: its draw, then one operating point per input vector, every one printing delvto
.control
set num_threads=1
{{analyses}}
echo "@END"
.endc
.end
