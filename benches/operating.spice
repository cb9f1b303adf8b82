orrery-tune operating point at one code, written for the corner nodesets
.include fixture.spice
.include ../spice/orrery_tune.spice
vinp inps 0 dc 1.0
vinn inns 0 dc 1.0

.control
set filetype = ascii
op
let ref = v(iref)
print ref
write operating.raw
.endc
.end
