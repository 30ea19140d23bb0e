* A small model library in the kit's layout, for the section reader's tests

.lib tt
.param corner_factor=1
.include continuous/fets_tt.spice
.endl tt

.lib ff
.param corner_factor=1
.option scale=1e-6
.include continuous/fets_ff.spice
.endl ff

.lib ss
.include continuous/fets_ss.spice
.endl ss

.lib fs
.param corner_factor=1
.endl fs

.lib sf
.param corner_factor=1
.include continuous/fets_tt.spice
