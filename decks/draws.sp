* cumdelay recorded draws {{seeds}}, {{cell}} at {{temp}} C, section {{section}}
.option scale=1e-6 gmin=1e-18 method=gear reltol=1e-3 chgtol=1e-16
.lib "{{models}}" {{section}}
.include "{{netlist}}"
.temp {{temp}}

* supplies at 0 V, inputs and the instances; no seed option, so that setseed and reset draw
* each sample. The draws do not depend on the supply, so the deck is the same at every one.
vpwr vpwr 0 0
vgnd vgnd 0 0
{{sources}}
{{instances}}

* each sample: its seed, then every instance's delvto; one operating point at the end
.control
set num_threads=1
{{analyses}}
op
echo "@END"
.endc
.end
