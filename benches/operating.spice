orrery-tune operating point at code 32, written for the nodesets of the other testbenches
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
