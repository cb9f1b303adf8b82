orrery-tune corner frequency of the transistors for the model's comparison
.include "$ROOT/spice/orrery_tune.spice"
.include "$ROOT/benches/fixture.spice"
@corner
vinp inps 0 dc 1.0 ac 0.5
vinn inns 0 dc 1.0 ac -0.5
* the offset comes from the centre code's AC operating point
.option keepopinfo

.control
save outp outn inp inn xdut.x1p xdut.x1n xdut.x2p xdut.x2n xdut.y1p xdut.y1n

* the codes from first to last, and the OTAs' gain, DC gain and offset at the
* centre code when it lies among them
set centre = @@centre
set first = @@first
set code = @@first
set last = @@last
while $code <= $last
  alterparam code = $code
  reset

  * The full sweep runs where its response is written or its DC gain read.
  * Elsewhere the sweep starts on the full sweep's last point below 10 kHz
  * (point 399 of 647), so the corner is read between the same frequencies.
  set full = 0
  if $centre >= 0
    if $code = $first
      set full = 1
    end
    if $code = $centre
      set full = 1
    end
    if $code = $last
      set full = 1
    end
  end
  if $full = 1
    ac dec 100 1 3meg
  else
    ac dec 100 9871.6926155824 3meg
  end
  let response = db(v(outp) - v(outn))
  meas ac passband find response at=10e3
  let edge = passband - 3.0103
  meas ac corner when response = $&edge
  echo "transistors: code $code corner $&corner Hz"

  * responses at both ends and in the middle of the first pass, for the datasheet
  if $full = 1
    wrdata response_code_$code response
  end
  if $code = $centre
    * each OTA's gain in place, W_T from the imaginary part of its inverse at 300 kHz
    let lag1 = imag((v(xdut.x1p) - v(xdut.x1n)) / (v(xdut.y1p) - v(xdut.y1n)))
    let lag2 = imag((v(xdut.x2p) - v(xdut.x2n)) / (v(outp) - v(outn)))
    meas ac inverse1 find lag1 at=300e3
    meas ac inverse2 find lag2 at=300e3
    let w_t1 = 2 * pi * 300e3 / inverse1
    let w_t2 = 2 * pi * 300e3 / inverse2
    echo "figure w_t1 = $&w_t1"
    echo "figure w_t2 = $&w_t2"
    let pins = real((v(outp) - v(outn)) / (v(inp) - v(inn)))
    meas ac dc_gain find pins at=1
    echo "figure dc_gain = $&dc_gain"
    setplot previous
    let offset = (v(outp) - v(outn)) * 1000
    echo "figure output_offset_mv = $&offset"
  end

  let next = $code + 1
  set code = "$&next"
end
.endc
.end
