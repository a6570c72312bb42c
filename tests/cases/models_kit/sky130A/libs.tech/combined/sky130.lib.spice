* a made-up model library for the tests of char::models_section

.lib tt
.param corner_factor=1
.include continuous/parameters_tt.spice
.include "corners/tt.spice"
.endl tt

.lib nested
.lib other.spice tt
.endl nested

.lib garbled
.include
.endl garbled

.lib open
.param corner_factor=1
