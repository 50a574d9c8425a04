* cumdelay mismatch samples {{seeds}}, {{cell}} at {{corner}}
.option scale=1e-6 gmin=1e-18 method=gear reltol=1e-3 chgtol=1e-16
{{seed_option}}
.lib "{{models}}" {{section}}
.include "{{netlist}}"
.temp {{temp}}

* supplies and stimulus
vpwr vpwr 0 {{vdd}}
vgnd vgnd 0 0
{{sources}}

* one instance of the cell and a load on each output
x1 {{connections}} {{subckt}}
{{loads}}

* within a sample, sources and loads change by alter only, and every analysis prints delvto
.control
set num_threads=1
{{analyses}}
echo "@END"
.endc
.end
