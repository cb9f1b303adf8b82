orrery-tune operating points of the loop stability testbench
@probes
.include "$ROOT/benches/fixture.spice"
@probed_corner
vinp inps 0 dc 1.0
vinn inns 0 dc 1.0

.control
@operating
.endc
.end
