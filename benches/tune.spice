orrery-tune corner-frequency tuning
.include "$ROOT/spice/orrery_tune.spice"
.include "$ROOT/benches/fixture.spice"
@corner
vinp inps 0 dc 1.0 ac 0.5
vinn inns 0 dc 1.0 ac -0.5

.control
save outp outn
set code_by_reset
@search

* the margins below read internal nodes, which the search did not save
delete all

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

* saturation margin of the bias block's amplifiers and converters, diodes left out
let margin = 10
set worst = none
let room = v(vdd) - v(xdut.xbias.u_tail) - abs(@n.xdut.xbias.xmut.nsg13_hv_pmos[vdss])
if room < margin
  let margin = room
  set worst = xmut
end
let room = v(xdut.xbias.u_tail) - v(xdut.xbias.u_d1) - abs(@n.xdut.xbias.xmua1.nsg13_hv_pmos[vdss])
if room < margin
  let margin = room
  set worst = xmua1
end
let room = v(xdut.xbias.u_tail) - v(xdut.xbias.u_gate) - abs(@n.xdut.xbias.xmua2.nsg13_hv_pmos[vdss])
if room < margin
  let margin = room
  set worst = xmua2
end
let room = v(xdut.xbias.u_gate) - @n.xdut.xbias.xmun2.nsg13_hv_nmos[vdss]
if room < margin
  let margin = room
  set worst = xmun2
end
let room = v(xdut.iu) - v(xdut.xbias.u_fb) - @n.xdut.xbias.xmu.nsg13_hv_nmos[vdss]
if room < margin
  let margin = room
  set worst = xmu
end
let room = v(vdd) - v(xdut.xbias.s_tail) - abs(@n.xdut.xbias.xmst.nsg13_hv_pmos[vdss])
if room < margin
  let margin = room
  set worst = xmst
end
let room = v(xdut.xbias.s_tail) - v(xdut.xbias.s_d1) - abs(@n.xdut.xbias.xmsa1.nsg13_hv_pmos[vdss])
if room < margin
  let margin = room
  set worst = xmsa1
end
let room = v(xdut.xbias.s_tail) - v(xdut.xbias.s_gate) - abs(@n.xdut.xbias.xmsa2.nsg13_hv_pmos[vdss])
if room < margin
  let margin = room
  set worst = xmsa2
end
let room = v(xdut.xbias.s_gate) - @n.xdut.xbias.xmsn2.nsg13_hv_nmos[vdss]
if room < margin
  let margin = room
  set worst = xmsn2
end
let room = v(xdut.xbias.cm) - abs(@n.xdut.xbias.xmf.nsg13_hv_pmos[vdss])
if room < margin
  let margin = room
  set worst = xmf
end
let room = v(xdut.xbias.p_tail) - v(xdut.xbias.pt_s) - @n.xdut.xbias.xmpt.nsg13_hv_nmos[vdss]
if room < margin
  let margin = room
  set worst = xmpt
end
let room = v(xdut.xbias.p_d1) - v(xdut.xbias.p_tail) - @n.xdut.xbias.xmpa1.nsg13_hv_nmos[vdss]
if room < margin
  let margin = room
  set worst = xmpa1
end
let room = v(xdut.xbias.p_gate) - v(xdut.xbias.p_tail) - @n.xdut.xbias.xmpa2.nsg13_hv_nmos[vdss]
if room < margin
  let margin = room
  set worst = xmpa2
end
let room = v(vdd) - v(xdut.xbias.p_gate) - abs(@n.xdut.xbias.xmpl2.nsg13_hv_pmos[vdss])
if room < margin
  let margin = room
  set worst = xmpl2
end
let room = v(xdut.xbias.p_s) - v(xdut.xbias.p_top) - abs(@n.xdut.xbias.xmp.nsg13_hv_pmos[vdss])
if room < margin
  let margin = room
  set worst = xmp
end
let room = v(xdut.xbias.p2_s) - v(xdut.xbias.p_copy) - abs(@n.xdut.xbias.xmp2.nsg13_hv_pmos[vdss])
if room < margin
  let margin = room
  set worst = xmp2
end
let room = v(xdut.iped) - v(xdut.xbias.n2_s) - @n.xdut.xbias.xmn2.nsg13_hv_nmos[vdss]
if room < margin
  let margin = room
  set worst = xmn2
end
let bias_margin_mv = margin * 1000
echo "figure bias_margin_mv = $&bias_margin_mv"
echo "bias margin least at $worst"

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
