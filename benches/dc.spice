orrery-tune offset and DC gain
.include "$ROOT/spice/orrery_tune.spice"
.include "$ROOT/benches/fixture.spice"
@corner
vinp inps 0 dc 1.0 ac 0.5
vinn inns 0 dc 1.0 ac -0.5
.option keepopinfo

.control
save outp outn inp inn xdut.x1p xdut.x1n xdut.x2p xdut.x2n xdut.y1p xdut.y1n
set code_by_reset
@search

* One AC analysis at 1 Hz gives the gain, and keepopinfo keeps its operating point
* for the offset and the cell voltages at zero input, which saves a second one.
* The AC sources give 1 V differential behind the 100 ohm resistors.
ac lin 1 1 1
let gain = mag(v(outp) - v(outn))
set gain = "$&gain"
setplot previous
let zero = v(outp) - v(outn)
let cells = vector(8)
let cells[0] = v(inp) - v(xdut.x1n)
let cells[1] = v(outp) - v(xdut.x1p)
let cells[2] = v(inn) - v(xdut.x1p)
let cells[3] = v(outn) - v(xdut.x1n)
let cells[4] = v(xdut.y1p) - v(xdut.x1n)
let cells[5] = v(xdut.y1p) - v(xdut.x2n)
let cells[6] = v(xdut.y1n) - v(xdut.x1p)
let cells[7] = v(xdut.y1n) - v(xdut.x2p)
let cell_dc_mv = vecmax(abs(cells)) * 1000
let gain_db = 20 * log10($gain)
let offset_mv = zero / $gain * 1000
echo "figure code = $nearest"
echo "figure gain_db = $&gain_db"
echo "figure offset_mv = $&offset_mv"
echo "figure cell_dc_mv = $&cell_dc_mv"
.endc
.end
