orrery-tune whole-filter function in a transient
.include "$ROOT/spice/orrery_tune.spice"
.include "$ROOT/benches/fixture.spice"
@corner

* 100 kHz and 3 MHz tones of 0.25 Vppd each, differential
vinp inps tonep dc 0 ac 0.5 sin(0 0.0625 100k)
vinp2 tonep 0 dc 1.0 sin(1.0 0.0625 3meg)
vinn inns tonen dc 0 ac -0.5 sin(0 -0.0625 100k)
vinn2 tonen 0 dc 1.0 sin(1.0 -0.0625 3meg)

* KLU took a fifth less time than Sparse on the start-up search's transient with
* the same timepoints, and gave this bench's figures unchanged at tt; every
* operating point here starts from the corner's nodesets
.option klu

.control
save outp outn inp inn
set past_range
set code_by_reset
@search
tran 5n 30u 0 5n
let vout = v(outp) - v(outn)
let vin = v(inp) - v(inn)
wrdata function_output.txt vout
wrdata function_input.txt vin
echo "figure code = $nearest"
.endc
.end
