* cumdelay delvto draws, {{devices}}, section {{section}}, {{temp}} C
.option scale=1e-6 gmin=1e-18 method=gear reltol=1e-3 chgtol=1e-16
.lib "{{models}}" {{section}}
.temp {{temp}}

* device instances with every terminal at ground; no seed option, so that
* setseed in the control block alone sets each draw
{{instances}}

* each seed: setseed and reset draw the mismatch again, then delvto is printed
.control
set num_threads=1
{{control}}
* one operating point, so that batch mode does not report that nothing ran
op
echo "@END"
.endc
.end
