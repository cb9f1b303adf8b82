orrery-tune corner-frequency tuning
.include "$ROOT/spice/orrery_tune.spice"
.include "$ROOT/benches/fixture.spice"
vinp inps 0 dc 1.0 ac 0.5
vinn inns 0 dc 1.0 ac -0.5

.control
save outp outn
@search

* output compliance at the nearest code: the least V_sd less V_dsat of the first
* unit of each output, less the 0.125 V signal peak that rides on its gate node
op
let margin = 10
let room = v(xdut.xdac.pm00s) - v(xdut.m0) - abs(@n.xdut.xdac.xmpm00.nsg13_hv_pmos[vdss])
let margin = min(margin, room)
let room = v(xdut.xdac.pm10s) - v(xdut.m1) - abs(@n.xdut.xdac.xmpm10.nsg13_hv_pmos[vdss])
let margin = min(margin, room)
let room = v(xdut.xdac.pm20s) - v(xdut.m2) - abs(@n.xdut.xdac.xmpm20.nsg13_hv_pmos[vdss])
let margin = min(margin, room)
let room = v(xdut.xdac.pm30s) - v(xdut.m3) - abs(@n.xdut.xdac.xmpm30.nsg13_hv_pmos[vdss])
let margin = min(margin, room)
let compliance_mv = (margin - 0.125) * 1000
echo "figure compliance_mv = $&compliance_mv"

* steps to both neighbours
if $nearest = $low
  set f_below = $f_other
  set f_above = $f_high
else
  set f_below = $f_low
  set f_above = $f_other
end
let error_pct = abs($f_nearest - $target) / $target * 100
let step_up = ($f_above - $f_nearest) / $f_nearest * 100
let step_down = ($f_nearest - $f_below) / $f_below * 100
let step_max_pct = max(abs(step_up), abs(step_down))
let step_min_pct = min(step_up, step_down)
echo "figure code = $nearest"
let corner_khz = $f_nearest / 1000
echo "figure corner_khz = $&corner_khz"
echo "figure error_pct = $&error_pct"
echo "figure step_max_pct = $&step_max_pct"
echo "figure step_min_pct = $&step_min_pct"
.endc
.end
