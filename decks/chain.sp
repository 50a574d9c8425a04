* cumdelay chain {{chain}} at {{corner}}, section {{section}}, {{draws}}
.option scale=1e-6 gmin=1e-18 method=gear reltol=1e-3 chgtol=1e-16
.lib "{{models}}" {{section}}
.include "{{netlist}}"
.temp {{temp}}

* supplies and stimulus; no seed option, so that setseed and reset draw each sample
vpwr vpwr 0 {{vdd}}
vgnd vgnd 0 0
{{sources}}

* the chain; its last stage is loaded by one more stage of the same cell
{{instances}}

* within a sample the input changes by alter only, and every analysis prints delvto
.control
set num_threads=1
{{analyses}}
echo "@END"
.endc
.end
