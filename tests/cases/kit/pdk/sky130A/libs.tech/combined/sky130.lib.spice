* model library with one fault in each section but ff

.lib tt
.param corner_factor=1
.include present.spice
.include missing.spice
.endl tt

.lib ss
.param corner_factor=1
.lib other.spice ss
.endl ss

.lib ff
.param corner_factor=1
+ mismatch_factor=1
* models
.include "present.spice"
.endl ff

.lib sf
.param corner_factor=1
.include present.spice
