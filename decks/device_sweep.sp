* cumdelay device table sweep, {{device}} W {{w}} L {{l}} um, {{range}} range, {{temp}} C
.option scale=1e-6 gmin=1e-18 method=gear reltol=1e-3 chgtol=1e-16
.lib "{{models}}" {{section}}
.temp {{temp}}

* terminal sources; a pfet is swept on negated voltages
vd d 0 0
vg g 0 dc 0 ac 1
vs s 0 0
vb b 0 0

* device under test
xm d g s b {{model}} w={{w}} l={{l}}

* one dc plot per shift, bulk voltage and sweep segment, appended to sweep.raw;
* then the junction sweep into junction.raw, and an ac point per overlap voltage
.control
set num_threads=1
set filetype=binary
set appendwrite
save {{saves}}
let shift0 = {{instance}}[delvto]
print shift0
{{sweeps}}
echo "@END"
.endc
.end
