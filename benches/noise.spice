orrery-tune output noise
.include "$ROOT/spice/orrery_tune.spice"
.include "$ROOT/benches/fixture.spice"
@corner
vinp inps 0 dc 1.0 ac 0.5
vinn inns 0 dc 1.0 ac -0.5

.control
save outp outn
set code_by_reset
@search

* .noise saves nothing under the search's save list
delete all
noise v(outp, outn) vinp dec 20 1 300k
let noise_uvrms = onoise_total * 1e6
echo "figure code = $nearest"
echo "figure noise_uvrms = $&noise_uvrms"
.endc
.end
