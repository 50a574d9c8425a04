* cumdelay device table check, {{device}} W {{w}} L {{l}} um, {{range}} range, {{temp}} C
.option scale=1e-6 gmin=1e-18 method=gear reltol=1e-3 chgtol=1e-16
.lib "{{models}}" {{section}}
.temp {{temp}}

* terminal sources; a pfet is biased on negated voltages
vd d 0 0
vg g 0 dc 0 ac 1
vs s 0 0
vb b 0 0

* device under test
xm d g s b {{model}} w={{w}} l={{l}}

* one operating point per check point, each printing the tabulated quantities
.control
set num_threads=1
let shift0 = {{instance}}[delvto]
print shift0
{{points}}
echo "@END"
.endc
.end
