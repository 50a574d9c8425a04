* cumdelay mismatch sample {{seed}}, {{cell}} at {{corner}}
.option scale=1e-6 gmin=1e-18 method=gear reltol=1e-3 chgtol=1e-16
.option seed={{seed}}
.lib "{{models}}" {{section}}
.include "{{netlist}}"
.temp {{temp}}

* supplies and stimulus
vpwr vpwr 0 {{vdd}}
vgnd vgnd 0 0
{{sources}}

* one instance of the cell; the draws are made when this netlist is parsed
x1 {{connections}} {{subckt}}
cload {{output}} 0 {{load}}

* sources and load change by alter only, and every analysis prints delvto
.control
set num_threads=1
{{analyses}}
echo "@END"
.endc
.end
