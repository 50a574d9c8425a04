* cumdelay pin capacitance at the output crossing, {{cell}} pin {{pin}}, corner {{corner}}
.option scale=1e-6 gmin=1e-18 method=gear reltol=1e-3 chgtol=1e-16
.lib "{{models}}" {{section}}
.include "{{netlist}}"
.temp {{temp}}

* supplies and stimulus
vpwr vpwr 0 {{vdd}}
vgnd vgnd 0 0
{{sources}}

* cell under test, output unloaded
x1 {{connections}} {{subckt}}

.control
set num_threads=1
{{analyses}}
echo "@END"
.endc
.end
