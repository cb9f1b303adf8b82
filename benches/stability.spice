orrery-tune loop stability, each loop broken in place
@probes
.include "$ROOT/benches/fixture.spice"
vinp inps 0 dc 1.0
vinn inns 0 dc 1.0
@nodesets

.control
@loops
.endc
.end
