* two corners of the rc load
.lib light
.param load = 1p
.endl light

.lib heavy
.param load = 3p
.endl heavy
