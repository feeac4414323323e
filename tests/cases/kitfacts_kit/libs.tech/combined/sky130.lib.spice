* Model library for the tests of the kit facts

* Typical, with a nested section
.lib tt
.param MC_MM_SWITCH=0
.include continuous/parameters_res_nom.spice
.include "continuous/parameters_cap_nom.spice"
.lib shared.spice models
.include rescap/res_typical__cap_typical.spice
.endl tt

* Mismatch
.lib tt_mm
.param MC_MM_SWITCH=1
.include continuous/parameters_res_nom.spice
.include continuous/parameters_cap_nom.spice
.include rescap/res_typical__cap_typical.spice
.endl tt_mm

* No nominal resistor parameters to replace
.lib ss
.param MC_MM_SWITCH=0
.include continuous/parameters_cap_nom.spice
.include rescap/res_typical__cap_typical.spice
.endl ss

* The low files are missing
.lib ff
.include continuous/parameters_res_nom.spice
.include continuous/parameters_cap_nom.spice
.include rescap/res_typical__cap_typical.spice
.endl ff

* A line that is neither include, lib nor param
.lib fs
.include continuous/parameters_res_nom.spice
.option scale=1e-6
.endl fs

* No end
.lib sf
.include continuous/parameters_res_nom.spice
